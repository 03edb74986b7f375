band search: ring and bias at one band and control voltage, outputs loaded like selector inputs
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param band = 4
.param vctrl = 0.35
.param tstop = 1.1n
.param max_step = 2p
* about a kit buffer's output resistance (BUFx2 at tt: 1.0 kOhm pulling down, 1.5 kOhm up)
.param bit_ohms = 1k
.param source_ohms = 200
.param c2 = 0.52p

.csparam tstop = {tstop}
.csparam max_step = {max_step}

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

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
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
* the pump's input diode stands in for the pump
Nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n
Xring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda 0 ring

* a selector phase input on every phase (about 2 fF of gate) and 1 fF on the clocks, each with a wire
Cload_p0 p0 0 {2f+cwire}
Cload_p1 p1 0 {2f+cwire}
Cload_p2 p2 0 {2f+cwire}
Cload_p3 p3 0 {2f+cwire}
Cload_p4 p4 0 {2f+cwire}
Cload_p5 p5 0 {2f+cwire}
Cload_p6 p6 0 {2f+cwire}
Cload_p7 p7 0 {2f+cwire}
Cload_p8 p8 0 {2f+cwire}
Cload_p9 p9 0 {2f+cwire}
Cload_p10 p10 0 {2f+cwire}
Cload_p11 p11 0 {2f+cwire}
Cload_p12 p12 0 {2f+cwire}
Cload_p13 p13 0 {2f+cwire}
Cload_p14 p14 0 {2f+cwire}
Cload_p15 p15 0 {2f+cwire}
Cload_pdiv pdiv 0 {1f+cwire}
Cload_pc0 pc0 0 {1f+cwire}
Cload_pc8 pc8 0 {1f+cwire}

* the ring starts from a kick into its 16-phase mode
.ic v(xring.n0)={vdd} v(xring.n1)=0 v(xring.n2)=0 v(xring.n3)=0 v(xring.n4)=0 v(xring.n5)=0
+ v(xring.n6)=0 v(xring.n7)=0 v(xring.n8)={vdd} v(xring.n9)={vdd} v(xring.n10)={vdd}
+ v(xring.n11)={vdd} v(xring.n12)={vdd} v(xring.n13)={vdd} v(xring.n14)={vdd} v(xring.n15)={vdd}

.control
* Without shunts Newton, gmin and source stepping fail on some bands (the kit models' internal
* nodes go singular), so the operating point comes from a 5 ns transient from rest instead
optran 0 0 0 5p 5n 0
tran $&max_step $&tstop 0 $&max_step
wrdata ring.txt v(p0)
wrnodev ring_nodes.txt
.endc
.end
