ring impulse sensitivity, charge kicks into one node
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp
.include kicks.sp

.param vlock = 0.35
.param band0 = 0
.param band1 = 0
.param band2 = 0
.param c2 = 0.52p
.param kick = 0
.param kick_width = 10p
.param tstop = 20n
.param maxstep = 2p

vvdda vdda 0 {vdd}
vring vdda_ring 0 {vdd}
vvddd vddd 0 {vddd}

* band and enable through kit buffers
vset_en set_en 0 {vddd}
xbuf_en 0 vddd set_en en BUFx2_ASAP7_75t_R
vset_band0 set_band0 0 {vddd*band0}
xbuf_band0 0 vddd set_band0 band0 BUFx2_ASAP7_75t_R
vset_band1 set_band1 0 {vddd*band1}
xbuf_band1 0 vddd set_band1 band1 BUFx2_ASAP7_75t_R
vset_band2 set_band2 0 {vddd*band2}
xbuf_band2 0 vddd set_band2 band2 BUFx2_ASAP7_75t_R

* vctrl on the filter's C2 through a source resistance; a source right on vctrl stalls the time step
vhold hold 0 {vlock}
rhold hold vctrl 200
c2 vctrl 0 {c2*cfilter_scale}
xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
xcp 0 vdda 0 vdda 0 0 0 0 ibias vctrl vdda 0 cp

xring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda_ring 0 ring

* a selector input on every phase and the divider's clock on pdiv
cload0 p0 0 {1f+cwire}
cload1 p1 0 {1f+cwire}
cload2 p2 0 {1f+cwire}
cload3 p3 0 {1f+cwire}
cload4 p4 0 {1f+cwire}
cload5 p5 0 {1f+cwire}
cload6 p6 0 {1f+cwire}
cload7 p7 0 {1f+cwire}
cload8 p8 0 {1f+cwire}
cload9 p9 0 {1f+cwire}
cload10 p10 0 {1f+cwire}
cload11 p11 0 {1f+cwire}
cload12 p12 0 {1f+cwire}
cload13 p13 0 {1f+cwire}
cload14 p14 0 {1f+cwire}
cload15 p15 0 {1f+cwire}
cloaddiv pdiv 0 {1f+cwire}
cloadc0 pc0 0 {1f+cwire}
cloadc8 pc8 0 {1f+cwire}

* the kicks, triangles of charge kick into ring node n0 at the times in kicks.sp
bkick 0 xring.n0 i={2*kick/kick_width}*v(kickshape)

* the ring starts from a kick into its 16-phase mode
.ic v(xring.n0)={vdd} v(xring.n1)=0 v(xring.n2)=0 v(xring.n3)=0 v(xring.n4)=0 v(xring.n5)=0
+ v(xring.n6)=0 v(xring.n7)=0 v(xring.n8)={vdd} v(xring.n9)={vdd} v(xring.n10)={vdd}
+ v(xring.n11)={vdd} v(xring.n12)={vdd} v(xring.n13)={vdd} v(xring.n14)={vdd} v(xring.n15)={vdd}

.tran {maxstep} {tstop} 0 {maxstep}
.control
run
wrdata isf.txt v(p0) v(xring.n0)
.endc
.end
