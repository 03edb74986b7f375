* hanzet phase-frequency detector
.subckt pfd ref fb en up upb dn dnb vdda vss

* reference side, 2-fin stages keep ref to up near 10 ps
Nru1 ru1 ref vdda vdda pmos_lvt nfin=2 l=20n
Nru2 yu rst ru1 vdda pmos_lvt nfin=2 l=20n
Nru3 yu rst vss vss nmos_lvt nfin=2 l=20n
Nru4 qu yu vdda vdda pmos_lvt nfin=2 l=20n
Nru5 qu ref ru2 vss nmos_lvt nfin=2 l=20n
Nru6 ru2 yu vss vss nmos_lvt nfin=2 l=20n

* feedback side, sized as the reference side
Nfd1 fd1 fb vdda vdda pmos_lvt nfin=2 l=20n
Nfd2 yd rst fd1 vdda pmos_lvt nfin=2 l=20n
Nfd3 yd rst vss vss nmos_lvt nfin=2 l=20n
Nfd4 qd yd vdda vdda pmos_lvt nfin=2 l=20n
Nfd5 qd fb fd2 vss nmos_lvt nfin=2 l=20n
Nfd6 fd2 yd vss vss nmos_lvt nfin=2 l=20n

* reset when both sides are set, 2-fin series pull-up against 1-fin pull-downs; the reset path
* is slvt, whose delay spreads least over the corners
Nrs1 rs1 qu vdda vdda pmos_slvt nfin=2 l=20n
Nrs2 both qd rs1 vdda pmos_slvt nfin=2 l=20n
Nrs3 both qu vss vss nmos_slvt nfin=1 l=20n
Nrs4 both qd vss vss nmos_slvt nfin=1 l=20n
Nrs5 bothb both vdda vdda pmos_slvt nfin=1 l=20n
Nrs6 bothb both vss vss nmos_slvt nfin=1 l=20n

* reset delay, two 1-fin inverters at 2x length set the minimum pulse to 30 to 50 ps over the corners
Nrd1 rd1 bothb vdda vdda pmos_slvt nfin=1 l=40n
Nrd2 rd1 bothb vss vss nmos_slvt nfin=1 l=40n
Nrd3 rd2 rd1 vdda vdda pmos_slvt nfin=1 l=40n
Nrd4 rd2 rd1 vss vss nmos_slvt nfin=1 l=40n

* en low holds reset, 3-fin series pull-down
Nrn1 rst rd2 vdda vdda pmos_slvt nfin=2 l=20n
Nrn2 rst en vdda vdda pmos_slvt nfin=2 l=20n
Nrn3 rst rd2 rn1 vss nmos_slvt nfin=3 l=20n
Nrn4 rn1 en vss vss nmos_slvt nfin=3 l=20n

* keepers define qu and qd at dc and against leakage, 1 fin at 3x length so the stages override them
Nku1 qu ua vdda vdda pmos_lvt nfin=1 l=60n
Nku2 qu ua vss vss nmos_lvt nfin=1 l=60n
Nkd1 qd da vdda vdda pmos_lvt nfin=1 l=60n
Nkd2 qd da vss vss nmos_lvt nfin=1 l=60n

* up outputs, 2 fins for the pump's switch gates; the pass gate matches the inverter's delay
Nuo1 ua qu vdda vdda pmos_lvt nfin=2 l=20n
Nuo2 ua qu vss vss nmos_lvt nfin=2 l=20n
Nuo3 ua vss up vdda pmos_lvt nfin=2 l=20n
Nuo4 ua vdda up vss nmos_lvt nfin=2 l=20n
Nuo5 ub qu vdda vdda pmos_lvt nfin=1 l=20n
Nuo6 ub qu vss vss nmos_lvt nfin=1 l=20n
Nuo7 upb ub vdda vdda pmos_lvt nfin=2 l=20n
Nuo8 upb ub vss vss nmos_lvt nfin=2 l=20n

* down outputs, sized as the up outputs
Ndo1 da qd vdda vdda pmos_lvt nfin=2 l=20n
Ndo2 da qd vss vss nmos_lvt nfin=2 l=20n
Ndo3 da vss dn vdda pmos_lvt nfin=2 l=20n
Ndo4 da vdda dn vss nmos_lvt nfin=2 l=20n
Ndo5 db qd vdda vdda pmos_lvt nfin=1 l=20n
Ndo6 db qd vss vss nmos_lvt nfin=1 l=20n
Ndo7 dnb db vdda vdda pmos_lvt nfin=2 l=20n
Ndo8 dnb db vss vss nmos_lvt nfin=2 l=20n

* wire load
Cw01 ru1 vss {cwire}
Cw02 yu vss {cwire}
Cw03 qu vss {cwire}
Cw04 ru2 vss {cwire}
Cw05 fd1 vss {cwire}
Cw06 yd vss {cwire}
Cw07 qd vss {cwire}
Cw08 fd2 vss {cwire}
Cw09 rs1 vss {cwire}
Cw10 both vss {cwire}
Cw11 bothb vss {cwire}
Cw12 rd1 vss {cwire}
Cw13 rd2 vss {cwire}
Cw14 rst vss {cwire}
Cw15 rn1 vss {cwire}
Cw16 ua vss {cwire}
Cw17 ub vss {cwire}
Cw18 up vss {cwire}
Cw19 upb vss {cwire}
Cw20 da vss {cwire}
Cw21 db vss {cwire}
Cw22 dn vss {cwire}
Cw23 dnb vss {cwire}
.ends pfd
