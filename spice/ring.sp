* ring oscillator: eight current-fed differential stages, 16 phases

.subckt ring_stage ina inb outa outb vbn vbp line0 line1 line2 vring vdda vss
* every device is five times its first size, for about 0.55 ps sigma of mismatch per adjacent
* spacing at slow; they scale together, so range and Kvco hold
* current source into the shared ring rail; four times minimum length, so its output resistance
* keeps the frequency within 0.1% per 10 mV of vdda while it has 150 mV or more across it
Ntailp vring vbp vdda vdda pmos_rvt nfin=480 l=80n
* enable switch, held fully on; twice minimum length for flicker
Ntailn vbot vbn vss vss nmos_rvt nfin=320 l=40n
* inverters at minimum length, since the top band needs the speed; lvt, so the rail stays low
* and leaves the current sources their headroom; the nmos sets most of the edge's mismatch
Ninvpa outa ina vring vdda pmos_lvt nfin=160 l=20n
Ninvna outa ina vbot vss nmos_lvt nfin=120 l=20n
Ninvpb outb inb vring vdda pmos_lvt nfin=160 l=20n
Ninvnb outb inb vbot vss nmos_lvt nfin=120 l=20n
* cross-coupled keepers at a third of the inverters: enough to hold the halves in antiphase
Nkeeppa outa outb vring vdda pmos_rvt nfin=60 l=20n
Nkeepna outa outb vbot vss nmos_rvt nfin=40 l=20n
Nkeeppb outb outa vring vdda pmos_rvt nfin=60 l=20n
Nkeepnb outb outa vbot vss nmos_rvt nfin=40 l=20n
* band capacitors, binary, at four times minimum length for a large on-to-off ratio;
* a channel forms only while its line is low, and slvt lets it form under the ring's low rail
Ncapa0 line0 outa line0 vss nmos_slvt nfin=50 l=80n
Ncapa1 line1 outa line1 vss nmos_slvt nfin=100 l=80n
Ncapa2 line2 outa line2 vss nmos_slvt nfin=200 l=80n
Ncapb0 line0 outb line0 vss nmos_slvt nfin=50 l=80n
Ncapb1 line1 outb line1 vss nmos_slvt nfin=100 l=80n
Ncapb2 line2 outb line2 vss nmos_slvt nfin=200 l=80n
* fixed share, so the band steps stay inside the tuning range at the fast corner
Ncapfa vss outa vss vss nmos_rvt nfin=50 l=80n
Ncapfb vss outb vss vss nmos_rvt nfin=50 l=80n
Cvbot vbot vss {cwire}
Couta outa vss {cwire}
Coutb outb vss {cwire}
.ends ring_stage

.subckt ring_buffer in out vdda vss
* 30/20 fins for matching (the pmos at 6 fins moved its phase 0.53 ps per sigma), and the same
* share of the ring node as before the ring grew; the slvt pull-down puts the threshold under the
* ring rail, which sits 180 to 350 mV below vdda
Nbufp out in vdda vdda pmos_rvt nfin=30 l=20n
Nbufn out in vss vss nmos_slvt nfin=20 l=20n
Cout out vss {cwire}
.ends ring_buffer

* stands in for a selector phase input on the dummy buffers: the 15/15-fin phase gate and the
* 4/8-fin clock of the next slice's flop, about 1.9 fF
.subckt ring_load in vdda vss
Nloadp vdda in vdda vdda pmos_rvt nfin=19 l=20n
Nloadn vss in vss vss nmos_rvt nfin=23 l=20n
.ends ring_load

.subckt ring vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ pdiv pc0 pc8 vdda vss

* band lines, inverted and driven from vdda so vddd noise stays off the capacitors;
* each driver is sized to its share of the bank
Nline0p line0 band0 vdda vdda pmos_rvt nfin=40 l=20n
Nline0n line0 band0 vss vss nmos_rvt nfin=30 l=20n
Nline1p line1 band1 vdda vdda pmos_rvt nfin=80 l=20n
Nline1n line1 band1 vss vss nmos_rvt nfin=60 l=20n
Nline2p line2 band2 vdda vdda pmos_rvt nfin=160 l=20n
Nline2n line2 band2 vss vss nmos_rvt nfin=120 l=20n
Cline0 line0 vss {cwire}
Cline1 line1 vss {cwire}
Cline2 line2 vss {cwire}

* stage k drives nodes k and k+8; node k falls one step after node k-1
X0 n7 n15 n0 n8 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X1 n8 n0 n1 n9 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X2 n9 n1 n2 n10 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X3 n10 n2 n3 n11 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X4 n11 n3 n4 n12 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X5 n12 n4 n5 n13 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X6 n13 n5 n6 n14 vbn vbp line0 line1 line2 vring vdda vss ring_stage
X7 n14 n6 n7 n15 vbn vbp line0 line1 line2 vring vdda vss ring_stage

* ring rail: the stages run on the current of their sources alone, so vdda ripple reaches the
* frequency only through the sources' output resistance. The decoupling grew five times with the
* stages, because the rail carries five times the current and switching charge
Ndecap vss vring vss vss nmos_slvt nfin=20000 l=100n
Cvring vring vss {cwire}

* phase buffers, inverting, so p[k] rises as node k falls
Xp0 n0 p0 vdda vss ring_buffer
Xp1 n1 p1 vdda vss ring_buffer
Xp2 n2 p2 vdda vss ring_buffer
Xp3 n3 p3 vdda vss ring_buffer
Xp4 n4 p4 vdda vss ring_buffer
Xp5 n5 p5 vdda vss ring_buffer
Xp6 n6 p6 vdda vss ring_buffer
Xp7 n7 p7 vdda vss ring_buffer
Xp8 n8 p8 vdda vss ring_buffer
Xp9 n9 p9 vdda vss ring_buffer
Xp10 n10 p10 vdda vss ring_buffer
Xp11 n11 p11 vdda vss ring_buffer
Xp12 n12 p12 vdda vss ring_buffer
Xp13 n13 p13 vdda vss ring_buffer
Xp14 n14 p14 vdda vss ring_buffer
Xp15 n15 p15 vdda vss ring_buffer

* second buffer on every node: divider, counter clocks and dummies
Xc0 n0 pc0 vdda vss ring_buffer
Xc1 n1 d1 vdda vss ring_buffer
Xc2 n2 d2 vdda vss ring_buffer
Xc3 n3 d3 vdda vss ring_buffer
Xc4 n4 pdiv vdda vss ring_buffer
Xc5 n5 d5 vdda vss ring_buffer
Xc6 n6 d6 vdda vss ring_buffer
Xc7 n7 d7 vdda vss ring_buffer
Xc8 n8 pc8 vdda vss ring_buffer
Xc9 n9 d9 vdda vss ring_buffer
Xc10 n10 d10 vdda vss ring_buffer
Xc11 n11 d11 vdda vss ring_buffer
Xc12 n12 d12 vdda vss ring_buffer
Xc13 n13 d13 vdda vss ring_buffer
Xc14 n14 d14 vdda vss ring_buffer
Xc15 n15 d15 vdda vss ring_buffer
Xl1 d1 vdda vss ring_load
Xl2 d2 vdda vss ring_load
Xl3 d3 vdda vss ring_load
Xl5 d5 vdda vss ring_load
Xl6 d6 vdda vss ring_load
Xl7 d7 vdda vss ring_load
Xl9 d9 vdda vss ring_load
Xl10 d10 vdda vss ring_load
Xl11 d11 vdda vss ring_load
Xl12 d12 vdda vss ring_load
Xl13 d13 vdda vss ring_load
Xl14 d14 vdda vss ring_load
Xl15 d15 vdda vss ring_load
.ends ring
