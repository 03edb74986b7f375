power: the analog blocks, selector and output buffer in lock at 3.2 GHz, each on its own supply
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.include acc.sp

.param band = 4
.param vctrl = 0.35
.param rail_drop = 0.3
.param trim = 7
.param nsel = 1
.param ref_delay = 2.5n
.param ref_period = 2.5n
.param pfd_enable = 2n
.param en_time = 0.6n
.param tstop = 14n
.param max_step = 2p
* about a kit buffer's output resistance (BUFx2 at tt: 1.0 kOhm pulling down, 1.5 kOhm up)
.param bit_ohms = 1k
.param load = 20f
.param edge = 20p

.csparam tstop = {tstop}
.csparam max_step = {max_step}

* rails, and an ammeter into every block's supply pin
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vring vdda vdda_ring 0
Vbias vdda vdda_bias 0
Vpump vdda vdda_pump 0
Vpfd vdda vdda_pfd 0
Vdivider vdda vdda_divider 0
Vfilter vdda vdda_filter 0
Vselector vddd vddd_selector 0
Voutbuf vddd vddd_outbuf 0

* reference from 50 ohm
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay-edge/2} {edge} {edge} {ref_period/2-edge} {ref_period})
Rref ref_source ref 50

* enables through kit buffers
Vset_pfd_en set_pfd_en 0 pwl(0 0 {pfd_enable} 0 {pfd_enable+edge} {vddd})
Xbuffer_pfd_en 0 vddd set_pfd_en pfd_en BUFx2_ASAP7_75t_R
Vset_en set_en 0 pwl(0 0 {en_time} 0 {en_time+edge} {vddd})
Xbuffer_en 0 vddd set_en en BUFx2_ASAP7_75t_R

* static control bits through bit_ohms, standing in for a kit buffer since they never switch
Vset_bias_en set_bias_en 0 {vddd}
Rset_bias_en set_bias_en bias_en {bit_ohms}
Vset_band0 set_band0 0 {vddd*(band-2*floor(band/2))}
Rset_band0 set_band0 band0 {bit_ohms}
Vset_band1 set_band1 0 {vddd*(floor(band/2)-2*floor(band/4))}
Rset_band1 set_band1 band1 {bit_ohms}
Vset_band2 set_band2 0 {vddd*floor(band/4)}
Rset_band2 set_band2 band2 {bit_ohms}
Vset_trim0 set_trim0 0 {vddd*(trim-2*floor(trim/2))}
Rset_trim0 set_trim0 trim0 {bit_ohms}
Vset_trim1 set_trim1 0 {vddd*(floor(trim/2)-2*floor(trim/4))}
Rset_trim1 set_trim1 trim1 {bit_ohms}
Vset_trim2 set_trim2 0 {vddd*(floor(trim/4)-2*floor(trim/8))}
Rset_trim2 set_trim2 trim2 {bit_ohms}
Vset_trim3 set_trim3 0 {vddd*floor(trim/8)}
Rset_trim3 set_trim3 trim3 {bit_ohms}
Vset_preset0 set_preset0 0 0
Rset_preset0 set_preset0 preset0 {bit_ohms}
Vset_preset1 set_preset1 0 0
Rset_preset1 set_preset1 preset1 {bit_ohms}
Vset_nsel0 set_nsel0 0 {vddd*(nsel-2*floor(nsel/2))}
Rset_nsel0 set_nsel0 nsel0 {bit_ohms}
Vset_nsel1 set_nsel1 0 {vddd*floor(nsel/2)}
Rset_nsel1 set_nsel1 nsel1 {bit_ohms}

* loop
Xpfd ref fb pfd_en up upb dn dnb vdda_pfd 0 pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda_pump 0 cp
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda_filter 0 lf
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda_bias 0 bias
Xring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda_ring 0 ring
Xdiv pdiv nsel0 nsel1 fb vdda_divider 0 div
Cfb fb 0 {cwire}

* period synthesis, and the accumulator clocked by the output
Xselector p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 pc0 pc8
+ sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 en clkout vddd_selector 0 selector
Xoutbuf clkout out vddd_outbuf 0 outbuf
Cload out 0 {load}
Xacc out en nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd 0 acc

* the filter starts at the control voltage, the ring's rail 0.3 V below vdda as in the feedback run, the
* ring from a kick into its 16-phase mode, and the selector's enable chain as after a long time
* with en low
.ic v(vctrl)={vctrl} v(vint)={vctrl} v(xring.vring)={vdd-rail_drop}
.ic v(xring.n0)={vdd} v(xring.n1)=0 v(xring.n2)=0 v(xring.n3)=0 v(xring.n4)=0 v(xring.n5)=0
+ v(xring.n6)=0 v(xring.n7)=0 v(xring.n8)={vdd} v(xring.n9)={vdd} v(xring.n10)={vdd}
+ v(xring.n11)={vdd} v(xring.n12)={vdd} v(xring.n13)={vdd} v(xring.n14)={vdd} v(xring.n15)={vdd}
.ic v(xselector.en_meta)={vddd} v(xselector.enable)=0 v(xselector.en_delay1)={vddd}
+ v(xselector.en_delay2)=0 v(xselector.en_delay3)={vddd} v(xselector.en_late)=0

.control
* Without shunts this deck has no operating point that holds: a transient operating point
* converges, then fails on the selector's floating nodes when the accumulator's event loop asks
* for another. So the run starts from the .ic values with every other node at 0 V, and the
* bias, pump and ring have started well before the reference's first edge
tran 1p $&tstop 0 $&max_step uic
wrdata power.txt v(ref) v(fb) v(out) v(p0) v(en) v(xselector.enable) v(vctrl)
+ i(Vring) i(Vbias) i(Vpump) i(Vpfd) i(Vdivider) i(Vfilter) i(Vselector) i(Voutbuf)
.endc
.end
