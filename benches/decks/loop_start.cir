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

* pfd_en through a kit buffer, disabled, as in the loop deck
Vsetpfd_en set_pfd_en 0 0
Xbuf_pfd_en 0 vddd set_pfd_en pfd_en BUFx2_ASAP7_75t_R
Cpfd_en pfd_en 0 {cwire}

* the other logic bits never switch in the run, so each comes from its source through 1 kOhm,
* about a kit buffer's output resistance near ground, in place of a kit buffer
Vsetbias_en set_bias_en 0 {vddd}
Rbias_en set_bias_en bias_en 1k
Cbias_en bias_en 0 {cwire}
Vsetpreset0 set_preset0 0 0
Rpreset0 set_preset0 preset0 1k
Cpreset0 preset0 0 {cwire}
Vsetpreset1 set_preset1 0 0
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
