loop settling, transistor pfd, pump, filter and bias around a behavioural ring and divider
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param trim = 8
.param preset = 2
.param preset_level = 0.35
.param release = 10n
.param tstop = 300n
.param max_step = 50p
.param target = 3.2e9
.param divide = 8
.param divider_delay = 40p
.param ring_c0 = -2.0e10
.param ring_c1 = 5.0e10
.param ring_c2 = 0
.param vbp_low = 0.20
.param vbp_high = 0.40
.param cgate_vbn = 100f
.param cgate_vbp = 100f
.param sharpness = 40

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* logic bits from sources through 1 kOhm, about a kit buffer's output resistance near ground, in
* place of kit buffers; the preset is let go and the pfd enabled at release
Vseten set_en 0 {vddd}
Ren set_en en 1k
Cen en 0 {cwire}
Vsetpfd_en set_pfd_en 0 pwl(0 0 {release} 0 {release+20p} {vddd})
Rpfd_en set_pfd_en pfd_en 1k
Cpfd_en pfd_en 0 {cwire}
Vsetpreset0 set_preset0 0 pwl(0 {vddd*(preset-2*floor(preset/2))} {release} {vddd*(preset-2*floor(preset/2))} {release+20p} 0)
Rpreset0 set_preset0 preset0 1k
Cpreset0 preset0 0 {cwire}
Vsetpreset1 set_preset1 0 pwl(0 {vddd*floor(preset/2)} {release} {vddd*floor(preset/2)} {release+20p} 0)
Rpreset1 set_preset1 preset1 1k
Cpreset1 preset1 0 {cwire}
Vsettrim0 set_trim0 0 {vddd*(trim-2*floor(trim/2))}
Rtrim0 set_trim0 trim0 1k
Ctrim0 trim0 0 {cwire}
Vsettrim1 set_trim1 0 {vddd*(floor(trim/2)-2*floor(trim/4))}
Rtrim1 set_trim1 trim1 1k
Ctrim1 trim1 0 {cwire}
Vsettrim2 set_trim2 0 {vddd*(floor(trim/4)-2*floor(trim/8))}
Rtrim2 set_trim2 trim2 1k
Ctrim2 trim2 0 {cwire}
Vsettrim3 set_trim3 0 {vddd*floor(trim/8)}
Rtrim3 set_trim3 trim3 1k
Ctrim3 trim3 0 {cwire}

* reference from 50 ohm with 20 ps edges, written by the bench
.include reference.sp
Rref ref_src ref 50

Xpfd ref fb pfd_en up upb dn dnb vdda 0 pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda 0 cp
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf
Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias

* the ring's gate load on the bias
Cgate_vbn vbn 0 {cgate_vbn}
Cgate_vbp vbp 0 {cgate_vbp}

* ring phase against the target in cycles, from the ring current's gate vbp; vbp is held to the
* fitted range, so the bias's start-up cannot drive the fit far outside it
Bphase 0 phase i={ring_c0}+{ring_c1}*min(max(v(vbp),{vbp_low}),{vbp_high})+{ring_c2}*pow(min(max(v(vbp),{vbp_low}),{vbp_high}),2)-{target}
Cphase phase 0 1
Rphase phase 0 1e15

* divider output, rising as the ring's phase passes a multiple of the ratio
Bfb fb_src 0 v={vdd}/2*(1+tanh({sharpness}*sin(2*pi*({target}*time+v(phase)-{target*divider_delay})/{divide})))
Rfb fb_src fb 50
Cfb fb 0 {cwire}

* The sequencer releases a preset that has settled, so both filter nodes start at its level. Left
* to the operating point, the filter started 0.2 V short at tt whenever source stepping failed and
* the 2 ns transient start took over
.ic v(phase)=0 v(vctrl)={preset_level} v(vint)={preset_level}

.tran {max_step} {tstop} 0 {max_step}

.control
run
wrdata settle.txt v(ref) v(fb) v(vctrl) v(vint) v(vbp)
.endc
.end
