filter leakage with the preset released
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param margin = 0.15
.param sweep_step = 0.05

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vset_en set_en 0 {vddd}
Xen 0 vddd set_en en BUFx2_ASAP7_75t_R
Vset_preset0 set_preset0 0 0
Xpreset0 0 vddd set_preset0 preset0 BUFx2_ASAP7_75t_R
Vset_preset1 set_preset1 0 0
Xpreset1 0 vddd set_preset1 preset1 BUFx2_ASAP7_75t_R

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
* the pump's input diode stands in for the pump, so it is the same size
Nibias ibias ibias 0 0 nmos_lvt nfin=8 l=40n
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf

* both filter nodes held together, so the source carries the leakage of every switch
Vhold vctrl 0 {vdd/2}
Vtie vint vctrl 0

* the shunt on every node is raised to 1 TOhm, because at the usual value the shunts on the two
* held nodes alone would carry nanoamps and swamp the leakage
.options klu rshunt=1e12

.dc Vhold {margin} {vdd-margin+sweep_step/10} {sweep_step}
.control
run
wrdata leak.txt i(Vhold)
.endc
.end
