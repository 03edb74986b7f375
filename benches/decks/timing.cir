timing: ring, bias, selector and output buffer into 20 fF, accumulator in d_cosim
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp
.include acc.sp

.param band = 4
.param vctrl = 0.35
.param nsel = 1
.param en_time = 0.6n
.param tstop = 12n
.param max_step = 2p
* about a kit buffer's output resistance (BUFx2 at tt: 1.0 kOhm pulling down, 1.5 kOhm up)
.param bit_ohms = 1k
.param load = 20f
.param ripple_analog = 0
.param ripple_digital = 0
.param ripple_frequency = 100meg
.param edge = 20p
.param source_ohms = 200
.param c2 = 0.52p
.param rail_drop = 0.3

.csparam tstop = {tstop}
.csparam max_step = {max_step}

* rails, each block's supply through its own ammeter
Vvdda vdda 0 sin({vdd} {ripple_analog/2} {ripple_frequency} 0 0 0)
Vvddd vddd 0 sin({vddd} {ripple_digital/2} {ripple_frequency} 0 0 0)
Vring vdda vdda_ring 0
Vbias vdda vdda_bias 0
Vselector vddd vddd_selector 0
Voutbuf vddd vddd_outbuf 0

* static control bits through bit_ohms, standing in for a kit buffer since they never switch
Vset_bias_en set_bias_en 0 {vddd}
Rset_bias_en set_bias_en bias_en {bit_ohms}
Vset_band0 set_band0 0 {vddd*(band-2*floor(band/2))}
Rset_band0 set_band0 band0 {bit_ohms}
Vset_band1 set_band1 0 {vddd*(floor(band/2)-2*floor(band/4))}
Rset_band1 set_band1 band1 {bit_ohms}
Vset_band2 set_band2 0 {vddd*floor(band/4)}
Rset_band2 set_band2 band2 {bit_ohms}

* control voltage on the filter's C2, fed from a source resistance
Vsource source 0 {vctrl}
Rsource source vctrl {source_ohms}
C2 vctrl 0 {c2*cfilter_scale}

* ring and bias
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda_bias 0 bias
* the pump's input diode stands in for the pump
Nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n
Xring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda_ring 0 ring
Cload_pdiv pdiv 0 {1f+cwire}

* enable and divide ratio from the logic
Vset_en set_en 0 pwl(0 0 {en_time} 0 {en_time+edge} {vddd})
Xbuffer_en 0 vddd set_en en BUFx2_ASAP7_75t_R
Vnsel0 nsel0 0 {vddd*(nsel-2*floor(nsel/2))}
Vnsel1 nsel1 0 {vddd*floor(nsel/2)}

* accumulator, clocked by the output
Xacc out en nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd 0 acc

* period synthesis
Xselector p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 pc0 pc8
+ sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 en clkout vddd_selector 0 selector
Xoutbuf clkout out vddd_outbuf 0 outbuf
Cload out 0 {load}

* Without shunts this deck has no operating point that holds at tt and fast: a transient
* operating point converges, then fails on the selector's floating nodes when the accumulator's
* event loop asks for another. So the run starts from these values with every other node at 0 V:
* vctrl, the ring's rail (and the bias, when start.sp comes from a start run of ring and bias),
* the ring from a kick into its 16-phase mode, and the enable chain as after a long time with en
* low, so the selector is idle
.ic v(vctrl)={vctrl}
.include start.sp
.ic v(xring.n0)={vdd} v(xring.n1)=0 v(xring.n2)=0 v(xring.n3)=0 v(xring.n4)=0 v(xring.n5)=0
+ v(xring.n6)=0 v(xring.n7)=0 v(xring.n8)={vdd} v(xring.n9)={vdd} v(xring.n10)={vdd}
+ v(xring.n11)={vdd} v(xring.n12)={vdd} v(xring.n13)={vdd} v(xring.n14)={vdd} v(xring.n15)={vdd}
.ic v(xselector.en_meta)={vddd} v(xselector.enable)=0 v(xselector.en_delay1)={vddd}
+ v(xselector.en_delay2)=0 v(xselector.en_delay3)={vddd} v(xselector.en_late)=0

.control
tran 1p $&tstop 0 $&max_step uic
wrdata timing.txt v(clkout) v(out) v(en) v(pc0) v(xselector.enable)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(cyc0) v(cyc1) v(cyc2) v(cyc3) i(Vselector) i(Voutbuf)
.endc
.end
