pfd into pump and filter
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param trim = 7
.param start = 1.2n
.param period = 2.5n
.param skew = 3p
.param edge = 20p
.param enable = 0.5n
.param max_step = 1p
.param tail = 0.5n
.param stop = {start+9*period-tail}

Vpfd vdda_pfd 0 {vdd}
Vcp vdda_cp 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* reference and feedback from 50 Ohm with 20 ps edges, nine cycles
* fb is on time for three cycles, then late by skew (the reference leads), then early by skew
Vref ref_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref 50
Vfb fb_source 0 pwl(0 0
+ {start-edge/2} 0 {start+edge/2} {vdd} {start+period/2-edge/2} {vdd} {start+period/2+edge/2} 0
+ {start+1*period-edge/2} 0 {start+1*period+edge/2} {vdd} {start+1*period+period/2-edge/2} {vdd} {start+1*period+period/2+edge/2} 0
+ {start+2*period-edge/2} 0 {start+2*period+edge/2} {vdd} {start+2*period+period/2-edge/2} {vdd} {start+2*period+period/2+edge/2} 0
+ {start+3*period+skew-edge/2} 0 {start+3*period+skew+edge/2} {vdd} {start+3*period+skew+period/2-edge/2} {vdd} {start+3*period+skew+period/2+edge/2} 0
+ {start+4*period+skew-edge/2} 0 {start+4*period+skew+edge/2} {vdd} {start+4*period+skew+period/2-edge/2} {vdd} {start+4*period+skew+period/2+edge/2} 0
+ {start+5*period+skew-edge/2} 0 {start+5*period+skew+edge/2} {vdd} {start+5*period+skew+period/2-edge/2} {vdd} {start+5*period+skew+period/2+edge/2} 0
+ {start+6*period-skew-edge/2} 0 {start+6*period-skew+edge/2} {vdd} {start+6*period-skew+period/2-edge/2} {vdd} {start+6*period-skew+period/2+edge/2} 0
+ {start+7*period-skew-edge/2} 0 {start+7*period-skew+edge/2} {vdd} {start+7*period-skew+period/2-edge/2} {vdd} {start+7*period-skew+period/2+edge/2} 0
+ {start+8*period-skew-edge/2} 0 {start+8*period-skew+edge/2} {vdd} {start+8*period-skew+period/2-edge/2} {vdd} {start+8*period-skew+period/2+edge/2} 0)
Rfb fb_source fb 50

* controls through kit buffers, the pfd starting in reset
Vset_en set_en 0 pwl(0 0 {enable} 0 {enable+edge} {vdd})
Xen 0 vddd set_en en BUFx2_ASAP7_75t_R
Vset_bias_en set_bias_en 0 {vddd}
Xbias_en 0 vddd set_bias_en bias_en BUFx2_ASAP7_75t_R
Vset_trim0 set_trim0 0 {vddd*(trim-2*floor(trim/2))}
Xtrim0 0 vddd set_trim0 trim0 BUFx2_ASAP7_75t_R
Vset_trim1 set_trim1 0 {vddd*(floor(trim/2)-2*floor(trim/4))}
Xtrim1 0 vddd set_trim1 trim1 BUFx2_ASAP7_75t_R
Vset_trim2 set_trim2 0 {vddd*(floor(trim/4)-2*floor(trim/8))}
Xtrim2 0 vddd set_trim2 trim2 BUFx2_ASAP7_75t_R
Vset_trim3 set_trim3 0 {vddd*(floor(trim/8)-2*floor(trim/16))}
Xtrim3 0 vddd set_trim3 trim3 BUFx2_ASAP7_75t_R
Vset_preset0 set_preset0 0 0
Xpreset0 0 vddd set_preset0 preset0 BUFx2_ASAP7_75t_R
Vset_preset1 set_preset1 0 0
Xpreset1 0 vddd set_preset1 preset1 BUFx2_ASAP7_75t_R

Xpfd ref fb en up upb dn dnb vdda_pfd 0 pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias pump vdda_cp 0 cp
Vsense pump vctrl 0
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda_bias 0 bias

.ic v(vctrl)={vdd/2} v(vint)={vdd/2}

* the tighter charge tolerance keeps the kit buffers' inputs from stalling the time step
.options chgtol=1e-16

.tran {max_step} {stop} 0 {max_step}
.control
run
wrdata pfd.txt i(Vsense) v(up) v(dn) i(Vpfd) i(Vcp) i(Vbias)
.endc
.end
