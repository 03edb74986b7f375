bias step response into the ring's gate load
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param vstart = 0.35
.param vstep = 0.01
.param tstep = 1n
.param tstop = 5n
.param maxstep = 2p
.param line0 = 0
.param line1 = 0
.param line2 = 0

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* controls through kit buffers, pump idle at trim 0
vset_en set_en 0 {vddd}
xbuf_en 0 vddd set_en en BUFx2_ASAP7_75t_R
vset_low set_low 0 0
xbuf_up 0 vdda set_low up BUFx2_ASAP7_75t_R
xbuf_dn 0 vdda set_low dn BUFx2_ASAP7_75t_R
xbuf_trim 0 vddd set_low trim BUFx2_ASAP7_75t_R
vset_high set_high 0 {vdd}
xbuf_upb 0 vdda set_high upb BUFx2_ASAP7_75t_R
xbuf_dnb 0 vdda set_high dnb BUFx2_ASAP7_75t_R

* the step at vctrl, with a 20 ps edge
vstep vctrl 0 pwl(0 {vstart} {tstep} {vstart} {tstep+20p} {vstart+vstep})

xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
xcp up upb dn dnb trim trim trim trim ibias vctrl vdda 0 cp

* eight ring stages at their switching point, each input on its own output, as the gate load on
* vbn and vbp; they share one rail with the ring's decoupling, so their current sources run
* saturated as in the ring
vline0 sline0 0 {line0}
vline1 sline1 0 {line1}
vline2 sline2 0 {line2}
xs0 a0 b0 a0 b0 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs1 a1 b1 a1 b1 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs2 a2 b2 a2 b2 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs3 a3 b3 a3 b3 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs4 a4 b4 a4 b4 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs5 a5 b5 a5 b5 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs6 a6 b6 a6 b6 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs7 a7 b7 a7 b7 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
* the ring's whole rail capacitor, since the eight stages share one rail
ndecap 0 vring 0 0 nmos_slvt nfin=20000 l=100n

.tran {maxstep} {tstop} 0 {maxstep}
.control
run
wrdata bias_step.txt v(vctrl) v(vbn) v(vbp) v(vring)
.endc
.end
