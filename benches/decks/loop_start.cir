bias, pump, pfd and filter held at the lock voltage with the pfd disabled, for the ten-cycle runs' start
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param trim = 8
.param vlock = 0.35
.param tstop = 5n
.param max_step = 10p

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* logic bits through kit buffers as in the loop deck, the pfd and the output disabled
Vsetbias_en set_bias_en 0 {vddd}
Xbuf_bias_en 0 vddd set_bias_en bias_en BUFx2_ASAP7_75t_R
Cbias_en bias_en 0 {cwire}
Vsetpfd_en set_pfd_en 0 0
Xbuf_pfd_en 0 vddd set_pfd_en pfd_en BUFx2_ASAP7_75t_R
Cpfd_en pfd_en 0 {cwire}
Vsetpreset0 set_preset0 0 0
Xbuf_preset0 0 vddd set_preset0 preset0 BUFx2_ASAP7_75t_R
Cpreset0 preset0 0 {cwire}
Vsetpreset1 set_preset1 0 0
Xbuf_preset1 0 vddd set_preset1 preset1 BUFx2_ASAP7_75t_R
Cpreset1 preset1 0 {cwire}
Vsettrim0 set_trim0 0 {vddd*(trim-2*floor(trim/2))}
Xbuf_trim0 0 vddd set_trim0 trim0 BUFx2_ASAP7_75t_R
Ctrim0 trim0 0 {cwire}
Vsettrim1 set_trim1 0 {vddd*(floor(trim/2)-2*floor(trim/4))}
Xbuf_trim1 0 vddd set_trim1 trim1 BUFx2_ASAP7_75t_R
Ctrim1 trim1 0 {cwire}
Vsettrim2 set_trim2 0 {vddd*(floor(trim/4)-2*floor(trim/8))}
Xbuf_trim2 0 vddd set_trim2 trim2 BUFx2_ASAP7_75t_R
Ctrim2 trim2 0 {cwire}
Vsettrim3 set_trim3 0 {vddd*floor(trim/8)}
Xbuf_trim3 0 vddd set_trim3 trim3 BUFx2_ASAP7_75t_R
Ctrim3 trim3 0 {cwire}

* the reference and the divider's output low, as at the start of the loop deck
Vref ref 0 0
Vfb fb 0 0

xpfd ref fb pfd_en up upb dn dnb vdda 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda 0 cp
xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf
xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias

* both filter nodes held at the lock voltage
Vhold vctrl 0 {vlock}
Vholdint vint 0 {vlock}

.tran {max_step} {tstop} 0 {max_step}

.control
run
wrnodev start_nodes.txt
.endc
.end
