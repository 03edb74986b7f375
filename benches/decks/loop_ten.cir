loop with every block on transistors, selector and accumulator included
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param band = 3
.param trim = 8
.param nsel = 1
.param vlock = 0.35
.param vring_start = 0.45
.param pfd_enable = 2.5n
.param out_enable = 1n
.param tstop = 30n
.param max_step = 2p

.include hanzet.sp
.include acc.sp

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* pfd_en and out_en switch in the run, so they come through kit buffers
Vsetpfd_en set_pfd_en 0 pwl(0 0 {pfd_enable} 0 {pfd_enable+20p} {vddd})
Xbuf_pfd_en 0 vddd set_pfd_en pfd_en BUFx2_ASAP7_75t_R
Cpfd_en pfd_en 0 {cwire}
Vsetout_en set_out_en 0 pwl(0 0 {out_enable} 0 {out_enable+20p} {vddd})
Xbuf_out_en 0 vddd set_out_en out_en BUFx2_ASAP7_75t_R
Cout_en out_en 0 {cwire}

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
Vsetband0 set_band0 0 {vddd*(band-2*floor(band/2))}
Rband0 set_band0 band0 1k
Cband0 band0 0 {cwire}
Vsetband1 set_band1 0 {vddd*(floor(band/2)-2*floor(band/4))}
Rband1 set_band1 band1 1k
Cband1 band1 0 {cwire}
Vsetband2 set_band2 0 {vddd*floor(band/4)}
Rband2 set_band2 band2 1k
Cband2 band2 0 {cwire}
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
Vsetnsel0 set_nsel0 0 {vddd*(nsel-2*floor(nsel/2))}
Rnsel0 set_nsel0 nsel0 1k
Cnsel0 nsel0 0 {cwire}
Vsetnsel1 set_nsel1 0 {vddd*floor(nsel/2)}
Rnsel1 set_nsel1 nsel1 1k
Cnsel1 nsel1 0 {cwire}

* reference from 50 ohm with 20 ps edges, written by the bench
.include reference.sp
Rref ref_src ref 50

Xdut ref fb pfd_en bias_en band0 band1 band2 trim0 trim1 trim2 trim3 preset0 preset1
+ nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 out_en clk vdda vddd 0 hanzet
Xacc clk out_en nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd 0 acc
Cfb fb 0 {cwire}
Ctile clk 0 20f

* the pfd, pump, filter and bias at their operating point at vlock, from the bench's start run
.include start.sp

* ngspice sets up the kit's compiled devices under uic from charges that do not match the .ic
* voltages, so on the first step every node leaves its start (vbp by 0.36 V). vctrl and vint are
* therefore held at vlock until the pfd is enabled, and the blocks are back at the start run's
* point within 2 ns. The hold's current is exactly zero from 20 ps after the enable on
Vhold hold 0 {vlock}
Vholding holding 0 pwl(0 1 {pfd_enable} 1 {pfd_enable+20p} 0)
Bhold_ctrl xdut.vctrl 0 i=v(holding)*(v(xdut.vctrl)-v(hold))*0.1
Bhold_int xdut.vint 0 i=v(holding)*(v(xdut.vint)-v(hold))*0.1

* the ring rail at its level at the lock voltage, and the ring from a kick into its 16-phase mode
.ic v(xdut.xring.vring)={vring_start}
.ic v(xdut.xring.n0)={vdd} v(xdut.xring.n1)={0} v(xdut.xring.n2)={0} v(xdut.xring.n3)={0} v(xdut.xring.n4)={0} v(xdut.xring.n5)={0} v(xdut.xring.n6)={0} v(xdut.xring.n7)={0}
.ic v(xdut.xring.n8)={vdd} v(xdut.xring.n9)={vdd} v(xdut.xring.n10)={vdd} v(xdut.xring.n11)={vdd} v(xdut.xring.n12)={vdd} v(xdut.xring.n13)={vdd} v(xdut.xring.n14)={vdd} v(xdut.xring.n15)={vdd}

* the selector's enable chain as after a long time with out_en low, so it is idle from the first step
.ic v(xdut.xselector.en_meta)={vddd} v(xdut.xselector.enable)=0 v(xdut.xselector.en_delay1)={vddd}
+ v(xdut.xselector.en_delay2)=0 v(xdut.xselector.en_delay3)={vddd} v(xdut.xselector.en_late)=0

* Without shunts this deck has no operating point: Newton, gmin and source stepping fail, and a
* transient operating point converges once, then fails on the selector's floating nodes when the
* accumulator's event loop asks for another. So the run starts from the .ic values with every
* other node at 0 V
.tran {max_step} {tstop} 0 {max_step} uic

.control
run
wrdata ten.txt v(ref) v(fb) v(xdut.pc0) v(clk) v(xdut.vctrl)
.endc
.end
