pump currents at one trim code
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param code = 7
.param margin = 0.15
.param edge = 20p
.param first_settle = 5n
.param settle = 3n
.param state = 2.5n
.param max_step = 10p

* vctrl visits the middle of the window and both ends, with up alone then down alone at each
.param up1 = {first_settle}
.param down1 = {up1+state}
.param off1 = {down1+state}
.param up2 = {off1+settle}
.param down2 = {up2+state}
.param off2 = {down2+state}
.param up3 = {off2+settle}
.param down3 = {up3+state}
.param off3 = {down3+state}

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* trim and enable through kit buffers
Vset_trim0 set_trim0 0 {vddd*(code-2*floor(code/2))}
Xtrim0 0 vddd set_trim0 trim0 BUFx2_ASAP7_75t_R
Vset_trim1 set_trim1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Xtrim1 0 vddd set_trim1 trim1 BUFx2_ASAP7_75t_R
Vset_trim2 set_trim2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Xtrim2 0 vddd set_trim2 trim2 BUFx2_ASAP7_75t_R
Vset_trim3 set_trim3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Xtrim3 0 vddd set_trim3 trim3 BUFx2_ASAP7_75t_R
Vset_en set_en 0 {vddd}
Xen 0 vddd set_en en BUFx2_ASAP7_75t_R

* switch drive from kit buffers on the analog rail, as the pfd's outputs are
Vset_up set_up 0 pwl(0 0 {up1} 0 {up1+edge} {vdd} {down1} {vdd} {down1+edge} 0
+ {up2} 0 {up2+edge} {vdd} {down2} {vdd} {down2+edge} 0
+ {up3} 0 {up3+edge} {vdd} {down3} {vdd} {down3+edge} 0)
Xup 0 vdda set_up up BUFx2_ASAP7_75t_R
Vset_upb set_upb 0 pwl(0 {vdd} {up1} {vdd} {up1+edge} 0 {down1} 0 {down1+edge} {vdd}
+ {up2} {vdd} {up2+edge} 0 {down2} 0 {down2+edge} {vdd}
+ {up3} {vdd} {up3+edge} 0 {down3} 0 {down3+edge} {vdd})
Xupb 0 vdda set_upb upb BUFx2_ASAP7_75t_R
Vset_dn set_dn 0 pwl(0 0 {down1} 0 {down1+edge} {vdd} {off1} {vdd} {off1+edge} 0
+ {down2} 0 {down2+edge} {vdd} {off2} {vdd} {off2+edge} 0
+ {down3} 0 {down3+edge} {vdd} {off3} {vdd} {off3+edge} 0)
Xdn 0 vdda set_dn dn BUFx2_ASAP7_75t_R
Vset_dnb set_dnb 0 pwl(0 {vdd} {down1} {vdd} {down1+edge} 0 {off1} 0 {off1+edge} {vdd}
+ {down2} {vdd} {down2+edge} 0 {off2} 0 {off2+edge} {vdd}
+ {down3} {vdd} {down3+edge} 0 {off3} 0 {off3+edge} {vdd})
Xdnb 0 vdda set_dnb dnb BUFx2_ASAP7_75t_R

* vctrl held by a source
Vhold vctrl 0 pwl(0 {vdd/2} {off1} {vdd/2} {off1+10*edge} {margin} {off2} {margin} {off2+10*edge} {vdd-margin})

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
Xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda 0 cp

* the tighter charge tolerance keeps the kit buffers' inputs from stalling the time step
.options chgtol=1e-16

.tran {max_step} {off3} 0 {max_step}
.control
* At some codes the matrix is singular at the mos capacitors' internal drain nodes, and Newton,
* gmin and source stepping all fail, so the operating point comes from a 5 ns transient from
* rest, which leaves nothing unsettled because vctrl is held by a source
optran 0 0 0 5p 5n 0
run
wrdata pump.txt i(Vhold) i(Vvdda)
.endc
.end
