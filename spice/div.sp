* hanzet feedback divider
.subckt div clk nsel0 nsel1 fb vdda vss

* clock buffer, a small input inverter keeps the load on pdiv light; 6-fin driver for five flip-flops
Nck1 ckb clk vdda vdda pmos_slvt nfin=2 l=20n
Nck2 ckb clk vss vss nmos_slvt nfin=1 l=20n
Nck3 ck ckb vdda vdda pmos_slvt nfin=6 l=20n
Nck4 ck ckb vss vss nmos_slvt nfin=4 l=20n

* modulus select, static: t9 drops q3 while q2 is high (n = 9), t78 adds q5 (n = 8 and 9)
Nms1 ns0b nsel0 vdda vdda pmos_lvt nfin=1 l=20n
Nms2 ns0b nsel0 vss vss nmos_lvt nfin=1 l=20n
Nms3 ns1b nsel1 vdda vdda pmos_lvt nfin=1 l=20n
Nms4 ns1b nsel1 vss vss nmos_lvt nfin=1 l=20n
Nms5 t78 ns0b vdda vdda pmos_lvt nfin=1 l=20n
Nms6 t78 ns1b vdda vdda pmos_lvt nfin=1 l=20n
Nms7 t78 ns0b ms1 vss nmos_lvt nfin=1 l=20n
Nms8 ms1 ns1b vss vss nmos_lvt nfin=1 l=20n
Nms9 t9 q2 vdda vdda pmos_slvt nfin=2 l=20n
Nms10 t9 nsel1 vdda vdda pmos_slvt nfin=2 l=20n
Nms11 t9 q2 ms2 vss nmos_slvt nfin=2 l=20n
Nms12 ms2 nsel1 vss vss nmos_slvt nfin=2 l=20n

* feedback d1 = not (q4 or q3 and t9 or q5 and t78), self-starting at every n;
* 3-fin pmos for the three in series
Nfb1 fb1 q4 vdda vdda pmos_slvt nfin=3 l=20n
Nfb2 fb2 q3 fb1 vdda pmos_slvt nfin=3 l=20n
Nfb3 fb2 t9 fb1 vdda pmos_slvt nfin=3 l=20n
Nfb4 d1 q5 fb2 vdda pmos_slvt nfin=3 l=20n
Nfb5 d1 t78 fb2 vdda pmos_slvt nfin=3 l=20n
Nfb6 d1 q4 vss vss nmos_slvt nfin=1 l=20n
Nfb7 d1 q3 fb3 vss nmos_slvt nfin=2 l=20n
Nfb8 fb3 t9 vss vss nmos_slvt nfin=2 l=20n
Nfb9 d1 q5 fb4 vss nmos_slvt nfin=2 l=20n
Nfb10 fb4 t78 vss vss nmos_slvt nfin=2 l=20n

* shift register
X1 d1 ck q1 vdda vss div_flop
X2 q1 ck q2 vdda vss div_flop
X3 q2 ck q3 vdda vss div_flop
X4 q3 ck q4 vdda vss div_flop
X5 q4 ck q5 vdda vss div_flop

* output buffer, 4-fin pull-up for the pfd input and a wire
Nob1 fbb q1 vdda vdda pmos_slvt nfin=2 l=20n
Nob2 fbb q1 vss vss nmos_slvt nfin=1 l=20n
Nob3 fb fbb vdda vdda pmos_slvt nfin=4 l=20n
Nob4 fb fbb vss vss nmos_slvt nfin=2 l=20n

* wire load
Cw01 ckb vss {cwire}
Cw02 ck vss {cwire}
Cw03 ns0b vss {cwire}
Cw04 ns1b vss {cwire}
Cw05 ms1 vss {cwire}
Cw06 t78 vss {cwire}
Cw07 t9 vss {cwire}
Cw08 ms2 vss {cwire}
Cw09 fb1 vss {cwire}
Cw10 fb2 vss {cwire}
Cw11 fb3 vss {cwire}
Cw12 fb4 vss {cwire}
Cw13 d1 vss {cwire}
Cw14 q1 vss {cwire}
Cw15 q2 vss {cwire}
Cw16 q3 vss {cwire}
Cw17 q4 vss {cwire}
Cw18 q5 vss {cwire}
Cw19 fbb vss {cwire}
Cw20 fb vss {cwire}
.ends div

* true single-phase clock flip-flop, rising edge, slvt for 4.2 GHz at slow
* a weak keeper on qb gives the counter a defined operating point and holds it against leakage
.subckt div_flop d ck q vdda vss
Nf1 f1 d vdda vdda pmos_slvt nfin=2 l=20n
Nf2 x ck f1 vdda pmos_slvt nfin=2 l=20n
Nf3 x d vss vss nmos_slvt nfin=1 l=20n
Nf4 y ck vdda vdda pmos_slvt nfin=2 l=20n
Nf5 y x f2 vss nmos_slvt nfin=2 l=20n
Nf6 f2 ck vss vss nmos_slvt nfin=2 l=20n
Nf7 qb y vdda vdda pmos_slvt nfin=2 l=20n
Nf8 qb ck f3 vss nmos_slvt nfin=2 l=20n
Nf9 f3 y vss vss nmos_slvt nfin=2 l=20n
Nf10 q qb vdda vdda pmos_slvt nfin=2 l=20n
Nf11 q qb vss vss nmos_slvt nfin=1 l=20n
Nf12 qb q vdda vdda pmos_lvt nfin=1 l=80n
Nf13 qb q vss vss nmos_lvt nfin=1 l=80n
Cw1 f1 vss {cwire}
Cw2 x vss {cwire}
Cw3 y vss {cwire}
Cw4 f2 vss {cwire}
Cw5 qb vss {cwire}
Cw6 f3 vss {cwire}
Cw7 q vss {cwire}
.ends div_flop
