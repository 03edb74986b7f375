filter preset from mid to low
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param change = 1n
.param wait = 5n
.param edge = 20p
.param max_step = 10p

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vset_en set_en 0 {vddd}
Xen 0 vddd set_en en BUFx2_ASAP7_75t_R
Vset_preset0 set_preset0 0 pwl(0 0 {change} 0 {change+edge} {vdd})
Xpreset0 0 vddd set_preset0 preset0 BUFx2_ASAP7_75t_R
Vset_preset1 set_preset1 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0)
Xpreset1 0 vddd set_preset1 preset1 BUFx2_ASAP7_75t_R

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
* the pump's input diode stands in for the pump, so it is the same size
Nibias ibias ibias 0 0 nmos_lvt nfin=8 l=40n
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf

* the tighter charge tolerance keeps the kit buffers' inputs from stalling the time step
.options chgtol=1e-16

.tran {max_step} {change+wait} 0 {max_step}
.control
run
wrdata preset.txt v(vctrl) v(vint) v(vpreset_low)
.endc
.end
