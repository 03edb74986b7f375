* hanzet loop filter
.subckt lf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda vss
.param rfilter=10k c1=13p c2=0.52p

* filter
Rz vctrl vint {rfilter*rfilter_scale}
C1 vint vss {c1*cfilter_scale}
C2 vctrl vss {c2*cfilter_scale}

* preset decode, 1-fin inverters on the buffered bits
Ndc1 p0b preset0 vdda vdda pmos_lvt nfin=1 l=20n
Ndc2 p0b preset0 vss vss nmos_lvt nfin=1 l=20n
Ndc3 p1b preset1 vdda vdda pmos_lvt nfin=1 l=20n
Ndc4 p1b preset1 vss vss nmos_lvt nfin=1 l=20n
Xlow p0b preset1 sellow sellowb vdda vss lf_select
Xmid preset0 p1b selmid selmidb vdda vss lf_select
Xhigh p0b p1b selhigh selhighb vdda vss lf_select

* preset switches, one transmission gate per level and node
Xswl1 vpreset_low vint sellow sellowb vdda vss lf_switch_int
Xswm1 vpreset_mid vint selmid selmidb vdda vss lf_switch_int
Xswh1 vpreset_high vint selhigh selhighb vdda vss lf_switch_int
Xswl2 vpreset_low vctrl sellow sellowb vdda vss lf_switch_ctrl
Xswm2 vpreset_mid vctrl selmid selmidb vdda vss lf_switch_ctrl
Xswh2 vpreset_high vctrl selhigh selhighb vdda vss lf_switch_ctrl

* wire load
Cw1 p0b vss {cwire}
Cw2 p1b vss {cwire}
Cw3 vint vss {cwire}
.ends lf

* nor of the two inputs; 8-fin buffers charge the switch gates within 100 ps
.subckt lf_select a b sel selb vdda vss
Ns1 s1 a vdda vdda pmos_lvt nfin=2 l=20n
Ns2 nor b s1 vdda pmos_lvt nfin=2 l=20n
Ns3 nor a vss vss nmos_lvt nfin=1 l=20n
Ns4 nor b vss vss nmos_lvt nfin=1 l=20n
Ns5 selb nor vdda vdda pmos_lvt nfin=8 l=20n
Ns6 selb nor vss vss nmos_lvt nfin=8 l=20n
Ns7 sel selb vdda vdda pmos_lvt nfin=8 l=20n
Ns8 sel selb vss vss nmos_lvt nfin=8 l=20n
Cw1 s1 vss {cwire}
Cw2 nor vss {cwire}
Cw3 sel vss {cwire}
Cw4 selb vss {cwire}
.ends lf_select

* rvt keeps the released leakage near 6 nA at 100 C; 384 fins still settle c1 within 5 ns at slow
.subckt lf_switch_int a b sel selb vdda vss
Nsw1 a sel b vss nmos_rvt nfin=384 l=20n
Nsw2 a selb b vdda pmos_rvt nfin=384 l=20n
.ends lf_switch_int

* c2 is 25 times smaller than c1, so 24 fins settle vctrl ahead of vint
.subckt lf_switch_ctrl a b sel selb vdda vss
Nsw1 a sel b vss nmos_rvt nfin=24 l=20n
Nsw2 a selb b vdda pmos_rvt nfin=24 l=20n
.ends lf_switch_ctrl
