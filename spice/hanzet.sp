.subckt hanzet ref fb pfd_en bias_en band0 band1 band2 trim0 trim1 trim2 trim3
+ preset0 preset1 nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 out_en clk
+ vdda vddd vss

* phase detection and pump
xpfd ref fb pfd_en up upb dn dnb vdda vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda vss cp
xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda vss lf

* oscillator
xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda vss bias
xring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda vss ring
xdiv pdiv nsel0 nsel1 fb vdda vss div

* period synthesis
xselector p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 pc0 pc8
+ sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 out_en clkout vddd vss selector
xoutbuf clkout clk vddd vss outbuf
.ends hanzet
