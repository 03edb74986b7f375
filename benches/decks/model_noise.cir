ring stage, pump and bias noise at the bias point of the cycle
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

* klu breaks .noise, so this deck goes back to the sparse solver
.options sparse

.param vlock = 0.35
.param line0 = 0
.param line1 = 0
.param line2 = 0
.param trim0 = 1
.param trim1 = 1
.param trim2 = 1
.param trim3 = 0

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

vset_en set_en 0 {vddd}
xbuf_en 0 vddd set_en en BUFx2_ASAP7_75t_R

* ring bias at the lock voltage, with the idle pump on ibias
vhold vctrl 0 dc {vlock} ac 1
xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
xidle 0 vdda 0 vdda 0 0 0 0 ibias vctrl vdda 0 cp

* one stage at its switching point, each input on its own output, on quiet copies of vbn and vbp
* that the control block sets from the operating point, so the bias's noise stays out of it; its
* rail has an eighth of the ring's decoupling, so the current source's noise reaches it as in the
* ring. Seven more stages at their switching point, on a rail with the rest, load the bias
vquietn quietn 0 {vdd/2}
vquietp quietp 0 {vdd/2}
vline0 sline0 0 {line0}
vline1 sline1 0 {line1}
vline2 sline2 0 {line2}
xstage outa outb outa outb quietn quietp sline0 sline1 sline2 stagering vdda 0 ring_stage
ndecapstage 0 stagering 0 0 nmos_slvt nfin=2500 l=100n
xs1 a1 b1 a1 b1 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs2 a2 b2 a2 b2 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs3 a3 b3 a3 b3 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs4 a4 b4 a4 b4 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs5 a5 b5 a5 b5 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs6 a6 b6 a6 b6 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
xs7 a7 b7 a7 b7 vbn vbp sline0 sline1 sline2 vring vdda 0 ring_stage
ndecap 0 vring 0 0 nmos_slvt nfin=17500 l=100n
iring 0 outa dc 0 ac 1

* pump on its own bias with both sides conducting, its output held through a noiseless resistor
xpbias vctrl en pvbn pvbp pibias pvpreset_low pvpreset_mid pvpreset_high vdda 0 bias
vset_on set_on 0 {vdd}
xbuf_up 0 vdda set_on up BUFx2_ASAP7_75t_R
xbuf_dn 0 vdda set_on dn BUFx2_ASAP7_75t_R
vset_off set_off 0 0
xbuf_upb 0 vdda set_off upb BUFx2_ASAP7_75t_R
xbuf_dnb 0 vdda set_off dnb BUFx2_ASAP7_75t_R
vset_trim0 set_trim0 0 {vddd*trim0}
xbuf_trim0 0 vddd set_trim0 ptrim0 BUFx2_ASAP7_75t_R
vset_trim1 set_trim1 0 {vddd*trim1}
xbuf_trim1 0 vddd set_trim1 ptrim1 BUFx2_ASAP7_75t_R
vset_trim2 set_trim2 0 {vddd*trim2}
xbuf_trim2 0 vddd set_trim2 ptrim2 BUFx2_ASAP7_75t_R
vset_trim3 set_trim3 0 {vddd*trim3}
xbuf_trim3 0 vddd set_trim3 ptrim3 BUFx2_ASAP7_75t_R
xpump up upb dn dnb ptrim0 ptrim1 ptrim2 ptrim3 pibias pout vdda 0 cp
rsense pout phold 1k noisy=0
vphold phold 0 {vlock}
ipump 0 pout dc 0 ac 1

.control
set filetype=ascii
op
let bias_vbn = v(vbn)
let bias_vbp = v(vbp)
alter vquietn dc = $&bias_vbn
alter vquietp dc = $&bias_vbp
op
wrdata op.txt v(vbn) v(vbp) v(quietn) v(quietp) v(outa) v(outb) v(stagering) v(pout)
noise v(outa) iring dec 10 1k 10g
setplot previous
write noise_ring.raw
noise v(pout) ipump dec 10 1k 10g
setplot previous
write noise_pump.raw
noise v(vbp) vhold dec 10 1k 10g
setplot previous
write noise_bias.raw
.endc
.end
