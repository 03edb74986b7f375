ring and bias under a vctrl staircase
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param band = 3
.param supply_offset = 0
.param temp_c = 25
.param max_step = 4p
.param tstop = 10.5n

* a .temp here comes after the header's, so it wins
.temp {temp_c}

Vvdda vdda 0 {vdd+supply_offset}
Vring vdda_ring 0 {vdd+supply_offset}
Vvddd vddd 0 {vddd}

* control inputs through kit buffers
Vseten set_en 0 {vddd}
Xbuf_en 0 vddd set_en en BUFx2_ASAP7_75t_R
Vsetband0 set_band0 0 {vddd*(band-2*floor(band/2))}
Xbuf_band0 0 vddd set_band0 band0 BUFx2_ASAP7_75t_R
Vsetband1 set_band1 0 {vddd*(floor(band/2)-2*floor(band/4))}
Xbuf_band1 0 vddd set_band1 band1 BUFx2_ASAP7_75t_R
Vsetband2 set_band2 0 {vddd*floor(band/4)}
Xbuf_band2 0 vddd set_band2 band2 BUFx2_ASAP7_75t_R

* vctrl steps through the filter's c2 from a source resistance, so each step settles in 0.7 ns
.include staircase.sp
Rsource source vctrl 200
C2 vctrl 0 {0.52p*cfilter_scale}

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
* the pump's input diode stands in for the pump
Nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n

Xring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda_ring 0 ring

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
.ic v(xring.n0)={vdd} v(xring.n1)={0} v(xring.n2)={0} v(xring.n3)={0} v(xring.n4)={0} v(xring.n5)={0} v(xring.n6)={0} v(xring.n7)={0}
.ic v(xring.n8)={vdd} v(xring.n9)={vdd} v(xring.n10)={vdd} v(xring.n11)={vdd} v(xring.n12)={vdd} v(xring.n13)={vdd} v(xring.n14)={vdd} v(xring.n15)={vdd}

.tran {max_step} {tstop} 0 {max_step}

.control
* Without shunts Newton, gmin and source stepping fail on some bands (the kit models' internal
* nodes go singular), so the operating point comes from a 5 ns transient from rest instead
optran 0 0 0 5p 5n 0
run
wrdata ring.txt v(p0) v(p1) v(p8) v(vctrl) i(Vring)
wrdata bias.txt v(vbn) v(vbp) v(vpreset_low) v(vpreset_mid) v(vpreset_high) v(xring.vring)
.endc
.end
