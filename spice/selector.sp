* hanzet phase selector

.subckt sel_inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nn y a vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Cy y vss {cwire}
.ends

.subckt sel_inv4 a y vdd vss
Np y a vdd vdd pmos_rvt nfin=4 l=20n $ drives a fanout of eight
Nn y a vss vss nmos_rvt nfin=4 l=20n $ drives a fanout of eight
Cy y vss {cwire}
.ends

.subckt sel_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Npb y b vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nna y a s vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nnb s b vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Cy y vss {cwire}
Cs s vss {cwire}
.ends

.subckt sel_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Npb y b vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Npc y c vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nna y a s1 vss nmos_rvt nfin=3 l=20n $ stack of three
Nnb s1 b s2 vss nmos_rvt nfin=3 l=20n $ stack of three
Nnc s2 c vss vss nmos_rvt nfin=3 l=20n $ stack of three
Cy y vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
.ends

.subckt sel_nor2 a b y vdd vss
Npa s a vdd vdd pmos_rvt nfin=3 l=20n $ stack of two
Npb y b s vdd pmos_rvt nfin=3 l=20n $ stack of two
Nna y a vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nnb y b vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Cy y vss {cwire}
Cs s vss {cwire}
.ends

.subckt sel_nand4 a b c d y vdd vss
Npa y a vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Npb y b vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Npc y c vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Npd y d vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nna y a s1 vss nmos_rvt nfin=3 l=20n $ stack of four
Nnb s1 b s2 vss nmos_rvt nfin=3 l=20n $ stack of four
Nnc s2 c s3 vss nmos_rvt nfin=3 l=20n $ stack of four
Nnd s3 d vss vss nmos_rvt nfin=3 l=20n $ stack of four
Cy y vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
.ends

* nor2 with both inputs at both stack positions, for the pair nets
.subckt sel_nor2s a b y vdd vss
Npa1 s a vdd vdd pmos_rvt nfin=2 l=20n $ half of a stack of two
Npb1 y b s vdd pmos_rvt nfin=2 l=20n $ half of a stack of two
Npb2 r b vdd vdd pmos_rvt nfin=2 l=20n $ half of a stack of two
Npa2 y a r vdd pmos_rvt nfin=2 l=20n $ half of a stack of two
Nna y a vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nnb y b vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Cy y vss {cwire}
Cs s vss {cwire}
Cr r vss {cwire}
.ends

* y = not (a1 a2 + b1 b2)
.subckt sel_aoi22 a1 a2 b1 b2 y vdd vss
Npa1 t a1 vdd vdd pmos_rvt nfin=3 l=20n $ stack of two
Npa2 t a2 vdd vdd pmos_rvt nfin=3 l=20n $ stack of two
Npb1 y b1 t vdd pmos_rvt nfin=3 l=20n $ stack of two
Npb2 y b2 t vdd pmos_rvt nfin=3 l=20n $ stack of two
Nna1 y a1 sa vss nmos_rvt nfin=2 l=20n $ off the timing path
Nna2 sa a2 vss vss nmos_rvt nfin=2 l=20n $ off the timing path
Nnb1 y b1 sb vss nmos_rvt nfin=2 l=20n $ off the timing path
Nnb2 sb b2 vss vss nmos_rvt nfin=2 l=20n $ off the timing path
Cy y vss {cwire}
Ct t vss {cwire}
Csa sa vss {cwire}
Csb sb vss {cwire}
.ends

* true single-phase flop, rising edge, qn is the inverse of d
.subckt sel_flop d clk qn vdd vss
Np1 s1 d vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Np2 x clk s1 vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nn1 x d vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Np3 y clk vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nn2 y x s2 vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nn3 s2 clk vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Np4 qn y vdd vdd pmos_rvt nfin=3 l=20n $ output drives a few gates
Nn4 qn clk s3 vss nmos_rvt nfin=3 l=20n $ output drives a few gates
Nn5 s3 y vss vss nmos_rvt nfin=3 l=20n $ output drives a few gates
Cs1 s1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cq qn vss {cwire}
.ends

* flop as above, qn held low while stop is high. x is pulled low so y keeps its precharge and the
* pull-up of qn stays off, which leaves no fight on y or qn. The clear of x does fight the input
* stack while clk is low, only during a stop.
.subckt sel_flop_clear d clk run stop qn vdd vss
Np1 s1 d vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Np2 x clk s1 vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nn1 x d vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nxc x stop vss vss nmos_rvt nfin=4 l=20n $ overrides the input stack
Np3 y clk vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nyc y run vdd vdd pmos_rvt nfin=2 l=20n $ holds y high during a stop
Nn2 y x s2 vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nn3 s2 clk vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Np4 qn y vdd vdd pmos_rvt nfin=3 l=20n $ output drives a few gates
Nn4 qn clk s3 vss nmos_rvt nfin=3 l=20n $ output drives a few gates
Nn5 s3 y vss vss nmos_rvt nfin=3 l=20n $ output drives a few gates
Nqc qn stop vss vss nmos_rvt nfin=2 l=20n $ clear, not timed
Cs1 s1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cq qn vss {cwire}
.ends

* slice flop with a clear and a wide output, it drives the 15-fin gate of its phase gate
.subckt sel_flop_gate d clk run stop qn vdd vss
Np1 s1 d vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Np2 x clk s1 vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nn1 x d vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nxc x stop vss vss nmos_rvt nfin=4 l=20n $ overrides the input stack
Np3 y clk vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nyc y run vdd vdd pmos_rvt nfin=2 l=20n $ holds y high during a stop
Nn2 y x s2 vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nn3 s2 clk vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Np4 qn y vdd vdd pmos_rvt nfin=6 l=20n $ settles the phase gate within four steps
Nn4 qn clk s3 vss nmos_rvt nfin=6 l=20n $ settles the phase gate within four steps
Nn5 s3 y vss vss nmos_rvt nfin=6 l=20n $ settles the phase gate within four steps
Nqc qn stop vss vss nmos_rvt nfin=4 l=20n $ clear, not timed
Cs1 s1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cq qn vss {cwire}
.ends

* window flop, it drives eight phase gates
.subckt sel_flop8_clear d clk run stop qn vdd vss
Np1 s1 d vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Np2 x clk s1 vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nn1 x d vss vss nmos_rvt nfin=2 l=20n $ minimum logic drive
Nxc x stop vss vss nmos_rvt nfin=4 l=20n $ overrides the input stack
Np3 y clk vdd vdd pmos_rvt nfin=3 l=20n $ drives the wide output stage
Nyc y run vdd vdd pmos_rvt nfin=2 l=20n $ holds y high during a stop
Nn2 y x s2 vss nmos_rvt nfin=3 l=20n $ drives the wide output stage
Nn3 s2 clk vss vss nmos_rvt nfin=3 l=20n $ drives the wide output stage
Np4 qn y vdd vdd pmos_rvt nfin=6 l=20n $ fanout of eight
Nn4 qn clk s3 vss nmos_rvt nfin=6 l=20n $ fanout of eight
Nn5 s3 y vss vss nmos_rvt nfin=6 l=20n $ fanout of eight
Nqc qn stop vss vss nmos_rvt nfin=4 l=20n $ clear, not timed
Cs1 s1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cq qn vss {cwire}
.ends

* captured bit, held at 0 while run is low
.subckt sel_capture d clk run stop q qn vdd vss
Xin d dn vdd vss sel_inv
Xflop dn clk run stop q vdd vss sel_flop_clear
Xout q qn vdd vss sel_inv
.ends

* captured bit, held at 1 while run is low
.subckt sel_capture_one d clk run stop q qn vdd vss
Xflop d clk run stop qn vdd vss sel_flop_clear
Xout qn q vdd vss sel_inv
.ends

* twelve minimum inverters, about 80 ps at slow and 45 ps at fast
.subckt sel_delay a y vdd vss
X1 a n1 vdd vss sel_inv
X2 n1 n2 vdd vss sel_inv
X3 n2 n3 vdd vss sel_inv
X4 n3 n4 vdd vss sel_inv
X5 n4 n5 vdd vss sel_inv
X6 n5 n6 vdd vss sel_inv
X7 n6 n7 vdd vss sel_inv
X8 n7 n8 vdd vss sel_inv
X9 n8 n9 vdd vss sel_inv
X10 n9 n10 vdd vss sel_inv
X11 n10 n11 vdd vss sel_inv
X12 n11 y vdd vss sel_inv
.ends

* phase gate, the timed edge is the falling output
.subckt sel_pass p open y vdd vss
Npp y p vdd vdd pmos_rvt nfin=15 l=20n $ mismatch, and the same load on every phase
Npo y open vdd vdd pmos_rvt nfin=2 l=20n $ minimum logic drive
Nnp y p s vss nmos_rvt nfin=15 l=20n $ mismatch, 0.36 ps a sigma at 3 fins
Nno s open vss vss nmos_rvt nfin=15 l=20n $ mismatch, in the timed stack
Cy y vss {cwire}
Cs s vss {cwire}
.ends

* two phase gates into one, the timed edge is the rising output. The pull-down is two stacks in
* opposite order, so both inputs see the same stack charge and neither phase is systematically late.
.subckt sel_pair a b y vdd vss
Npa y a vdd vdd pmos_rvt nfin=15 l=20n $ mismatch, 0.46 ps a sigma at 3 fins
Npb y b vdd vdd pmos_rvt nfin=15 l=20n $ mismatch, 0.46 ps a sigma at 3 fins
Nna1 y a s vss nmos_rvt nfin=4 l=20n $ restores the steering inputs, not timed
Nnb1 s b vss vss nmos_rvt nfin=4 l=20n $ restores the steering inputs, not timed
Nnb2 y b r vss nmos_rvt nfin=4 l=20n $ restores the steering inputs, not timed
Nna2 r a vss vss nmos_rvt nfin=4 l=20n $ restores the steering inputs, not timed
Cy y vss {cwire}
Cs s vss {cwire}
Cr r vss {cwire}
.ends

* y = not (en (b0 + ... + b7)), the set and reset inputs of the output latch. The eight inputs are
* parallel devices under en, and the pull-up waits for the end of the pulse instead of a stack of
* eight, so every phase meets the same load.
.subckt sel_steer en b0 b1 b2 b3 b4 b5 b6 b7 pulse y vdd vss
Npe y en vdd vdd pmos_rvt nfin=2 l=20n $ off the timing path
Npp y pulse vdd vdd pmos_rvt nfin=1 l=20n $ weak, it only restores y after the pulse
Nne y en s vss nmos_rvt nfin=20 l=20n $ matches the steering inputs
Nn0 s b0 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn1 s b1 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn2 s b2 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn3 s b3 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn4 s b4 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn5 s b5 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn6 s b6 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Nn7 s b7 vss vss nmos_rvt nfin=20 l=20n $ mismatch, timed edge
Cy y vss {cwire}
Cs s vss {cwire}
.ends

* one phase: its gate enable is retimed on the phase four steps earlier
.subckt sel_slice p early low high window run stop open passn vdd vss
Xwant low high window wantn vdd vss sel_nand3
Xflop wantn early run stop open vdd vss sel_flop_gate
Xpass p open passn vdd vss sel_pass
.ends

.subckt selector p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 pc0 pc8
+ sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 en clkout vddd vss

* local counter clocks, so pc0 and pc8 carry about the load of one phase input. Only the two
* window flops take pc0 and pc8 directly, because their timing sets the margin to the phases.
Xclock0n pc0 clock0n vddd vss sel_inv
Xclock0 clock0n clock0 vddd vss sel_inv4
Xclock8n pc8 clock8n vddd vss sel_inv
Xclock8 clock8n clock8 vddd vss sel_inv4

* raw en clears the terminal count and the gates, so nothing is armed during a stop
Xrunn en runn vddd vss sel_inv
Xrun runn run vddd vss sel_inv4
* two in parallel, stop clears 22 flops
Xstop_a run stop vddd vss sel_inv4
Xstop_b run stop vddd vss sel_inv4

* enable retiming and the late copy that ends a stop
Xen1 en clock8 en_meta vddd vss sel_flop
Xen2 en_meta clock8 enable vddd vss sel_flop
Xen3 enable clock8 en_delay1 vddd vss sel_flop
Xen4 en_delay1 clock8 en_delay2 vddd vss sel_flop
Xen5 en_delay2 clock8 en_delay3 vddd vss sel_flop
Xen6 en_delay3 clock0 en_late vddd vss sel_flop
Xidle enable en_late idle vddd vss sel_nor2
Xidlen idle idlen vddd vss sel_inv
Xstart_hold enable start_hold vddd vss sel_inv4
Xstart_free start_hold start_free vddd vss sel_inv4

* capture of sel and cyc on the falling output edge, held at sel 0 and cyc 1 while enable is low
Xcapture clkout idle capture_raw vddd vss sel_nor2
Xcapture1 capture_raw capture_n vddd vss sel_inv
Xcapture2 capture_n capture vddd vss sel_inv4
Xsel0 sel0 capture start_free start_hold phase0 phasen0 vddd vss sel_capture
Xsel1 sel1 capture start_free start_hold phase1 phasen1 vddd vss sel_capture
Xsel2 sel2 capture start_free start_hold phase2 phasen2 vddd vss sel_capture
Xsel3 sel3 capture start_free start_hold phase3 phasen3 vddd vss sel_capture
Xcyc0 cyc0 capture start_free start_hold cycle0 cyclen0 vddd vss sel_capture_one
Xcyc1 cyc1 capture start_free start_hold cycle1 cyclen1 vddd vss sel_capture
Xcyc2 cyc2 capture start_free start_hold cycle2 cyclen2 vddd vss sel_capture
Xcyc3 cyc3 capture start_free start_hold cycle3 cyclen3 vddd vss sel_capture

* ring-cycle counter, held at 0 while enable is low
Xcount0 loadn0 clock0 count0 vddd vss sel_flop
Xcount1 loadn1 clock0 count1 vddd vss sel_flop
Xcount2 loadn2 clock0 count2 vddd vss sel_flop
Xcount3 loadn3 clock0 count3 vddd vss sel_flop
Xcountn0 count0 countn0 vddd vss sel_inv
Xcountn1 count1 countn1 vddd vss sel_inv
Xcountn2 count2 countn2 vddd vss sel_inv
Xcountn3 count3 countn3 vddd vss sel_inv

* next count
Xcarry1n count1 count0 carryn1 vddd vss sel_nand2
Xcarry1 carryn1 carry1 vddd vss sel_inv
Xcarry2n count2 count1 count0 carryn2 vddd vss sel_nand3
Xcarry2 carryn2 carry2 vddd vss sel_inv
Xnext1 count1 count0 countn1 countn0 next1 vddd vss sel_aoi22
Xnext2 count2 carry1 countn2 carryn1 next2 vddd vss sel_aoi22
Xnext3 count3 carry2 countn3 carryn2 next3 vddd vss sel_aoi22
Xnextn1 next1 nextn1 vddd vss sel_inv
Xnextn2 next2 nextn2 vddd vss sel_inv
Xnextn3 next3 nextn3 vddd vss sel_inv
Xload0 enable countn0 loadn0 vddd vss sel_nand2
Xload1 enable next1 loadn1 vddd vss sel_nand2
Xload2 enable next2 loadn2 vddd vss sel_nand2
Xload3 enable next3 loadn3 vddd vss sel_nand2

* terminal count. The high phases take it from the next count at pc0, the low phases from the
* count itself at pc8. With no word under 64 steps, the first sample for the next edge comes 17
* steps after the phase edge whose falling output edge captures sel and cyc.
Xmatch_next0 countn0 cyclen0 count0 cycle0 match_next0 vddd vss sel_aoi22
Xmatch_next1 next1 cyclen1 nextn1 cycle1 match_next1 vddd vss sel_aoi22
Xmatch_next2 next2 cyclen2 nextn2 cycle2 match_next2 vddd vss sel_aoi22
Xmatch_next3 next3 cyclen3 nextn3 cycle3 match_next3 vddd vss sel_aoi22
Xmatch0 count0 cyclen0 countn0 cycle0 match0 vddd vss sel_aoi22
Xmatch1 count1 cyclen1 countn1 cycle1 match1 vddd vss sel_aoi22
Xmatch2 count2 cyclen2 countn2 cycle2 match2 vddd vss sel_aoi22
Xmatch3 count3 cyclen3 countn3 cycle3 match3 vddd vss sel_aoi22

* A hit counts only while primed is high. primed falls with the capture clock and rises a delay
* after it, once the captured bits, the phase decode and the match gates have settled. armed, which
* rises at the end of the falling pulse, is too late for the earliest sample (K = 64 from sel 15 to
* sel 15 at slow), so it only steers the latch. The hits also take the retimed enable, which rises
* two pc8 edges after raw en, so no sample sees the clears on raw en release.
Xprime capture prime_late vddd vss sel_delay
Xprimedn capture prime_late primedn vddd vss sel_nand2
Xprimed primedn primed vddd vss sel_inv
Xready_high primed enable phase3 ready_highn vddd vss sel_nand3
Xready_highp ready_highn ready_high vddd vss sel_inv
Xready_low primed enable phasen3 ready_lown vddd vss sel_nand3
Xready_lowp ready_lown ready_low vddd vss sel_inv
Xhigh_hit1 match_next0 match_next1 match_next2 high_hitn1 vddd vss sel_nand3
Xhigh_hit2 match_next3 ready_high high_hitn2 vddd vss sel_nand2
Xhigh_hit high_hitn1 high_hitn2 high_hit vddd vss sel_nor2
Xhigh_hitn high_hit high_hitn vddd vss sel_inv
Xlow_hit1 match0 match1 match2 low_hitn1 vddd vss sel_nand3
Xlow_hit2 match3 ready_low low_hitn2 vddd vss sel_nand2
Xlow_hit low_hitn1 low_hitn2 low_hit vddd vss sel_nor2
Xlow_hitn low_hit low_hitn vddd vss sel_inv

* windows: one ring cycle for the rising edge, a gap, one for the falling edge
Xhigh_first high_hitn clock0 run stop high_first vddd vss sel_flop_clear
Xhigh_firstd high_first high_firstd vddd vss sel_inv
Xhigh_gap high_firstd clock0 run stop high_gap vddd vss sel_flop_clear
Xhigh_open high_hit high_gap high_openn vddd vss sel_nor2
Xhigh_window high_openn pc0 run stop high_window vddd vss sel_flop8_clear
Xlow_first low_hitn clock8 run stop low_first vddd vss sel_flop_clear
Xlow_firstd low_first low_firstd vddd vss sel_inv
Xlow_gap low_firstd clock8 run stop low_gap vddd vss sel_flop_clear
Xlow_open low_hit low_gap low_openn vddd vss sel_nor2
Xlow_window low_openn pc8 run stop low_window vddd vss sel_flop8_clear

* phase decode
Xlow0 phase1 phase0 low0 vddd vss sel_nor2
Xlow1 phase1 phasen0 low1 vddd vss sel_nor2
Xlow2 phasen1 phase0 low2 vddd vss sel_nor2
Xlow3 phasen1 phasen0 low3 vddd vss sel_nor2
Xhigh0 phase3 phase2 high0 vddd vss sel_nor2
Xhigh1 phase3 phasen2 high1 vddd vss sel_nor2
Xhigh2 phasen3 phase2 high2 vddd vss sel_nor2
Xhigh3 phasen3 phasen2 high3 vddd vss sel_nor2

* sixteen phase slices
Xslice0 p0 p12 low0 high0 low_window run stop open0 passn0 vddd vss sel_slice
Xslice1 p1 p13 low1 high0 low_window run stop open1 passn1 vddd vss sel_slice
Xslice2 p2 p14 low2 high0 low_window run stop open2 passn2 vddd vss sel_slice
Xslice3 p3 p15 low3 high0 low_window run stop open3 passn3 vddd vss sel_slice
Xslice4 p4 p0 low0 high1 low_window run stop open4 passn4 vddd vss sel_slice
Xslice5 p5 p1 low1 high1 low_window run stop open5 passn5 vddd vss sel_slice
Xslice6 p6 p2 low2 high1 low_window run stop open6 passn6 vddd vss sel_slice
Xslice7 p7 p3 low3 high1 low_window run stop open7 passn7 vddd vss sel_slice
Xslice8 p8 p4 low0 high2 high_window run stop open8 passn8 vddd vss sel_slice
Xslice9 p9 p5 low1 high2 high_window run stop open9 passn9 vddd vss sel_slice
Xslice10 p10 p6 low2 high2 high_window run stop open10 passn10 vddd vss sel_slice
Xslice11 p11 p7 low3 high2 high_window run stop open11 passn11 vddd vss sel_slice
Xslice12 p12 p8 low0 high3 high_window run stop open12 passn12 vddd vss sel_slice
Xslice13 p13 p9 low1 high3 high_window run stop open13 passn13 vddd vss sel_slice
Xslice14 p14 p10 low2 high3 high_window run stop open14 passn14 vddd vss sel_slice
Xslice15 p15 p11 low3 high3 high_window run stop open15 passn15 vddd vss sel_slice

* wide or
Xpair0 passn0 passn1 pair0 vddd vss sel_pair
Xpair1 passn2 passn3 pair1 vddd vss sel_pair
Xpair2 passn4 passn5 pair2 vddd vss sel_pair
Xpair3 passn6 passn7 pair3 vddd vss sel_pair
Xpair4 passn8 passn9 pair4 vddd vss sel_pair
Xpair5 passn10 passn11 pair5 vddd vss sel_pair
Xpair6 passn12 passn13 pair6 vddd vss sel_pair
Xpair7 passn14 passn15 pair7 vddd vss sel_pair
Xpulse01 pair0 pair1 pulsen01 vddd vss sel_nor2s
Xpulse23 pair2 pair3 pulsen23 vddd vss sel_nor2s
Xpulse45 pair4 pair5 pulsen45 vddd vss sel_nor2s
Xpulse67 pair6 pair7 pulsen67 vddd vss sel_nor2s
Xpulse pulsen01 pulsen23 pulsen45 pulsen67 pulse vddd vss sel_nand4

* output latch, set by the first pulse of a selection and reset by the second
Xset armed pair0 pair1 pair2 pair3 pair4 pair5 pair6 pair7 pulse setn vddd vss sel_steer
Xreset armedn pair0 pair1 pair2 pair3 pair4 pair5 pair6 pair7 pulse resetn vddd vss sel_steer
Nq1p q setn vddd vddd pmos_rvt nfin=4 l=20n $ timed rising edge
Nq2p q qn vddd vddd pmos_rvt nfin=2 l=20n $ holding device
Nq1n q setn sq vss nmos_rvt nfin=3 l=20n $ stack of two
Nq2n sq qn vss vss nmos_rvt nfin=3 l=20n $ stack of two
Nqn1p qn resetn vddd vddd pmos_rvt nfin=3 l=20n $ timed falling edge of q
Nqn2p qn q vddd vddd pmos_rvt nfin=2 l=20n $ holding device
Nqn3p qn idlen vddd vddd pmos_rvt nfin=2 l=20n $ idle reset, not timed
Nqn1n qn resetn sqn1 vss nmos_rvt nfin=3 l=20n $ stack of three
Nqn2n sqn1 q sqn2 vss nmos_rvt nfin=3 l=20n $ stack of three
Nqn3n sqn2 idlen vss vss nmos_rvt nfin=3 l=20n $ stack of three
Cq q vss {cwire}
Csq sq vss {cwire}
Cqn qn vss {cwire}
Csqn1 sqn1 vss {cwire}
Csqn2 sqn2 vss {cwire}

* the next pulse sets the latch while armed, which is updated after each pulse ends
Xpulse_end pulse idle pulse_end vddd vss sel_nor2
Xarmed clkout pulse_end armed vddd vss sel_flop
Xarmedn armed armedn vddd vss sel_inv

* output drive
Noutp outn q vddd vddd pmos_rvt nfin=3 l=20n $ tapered towards the output buffer
Noutn outn q vss vss nmos_rvt nfin=3 l=20n $ tapered towards the output buffer
Nclkp clkout outn vddd vddd pmos_rvt nfin=8 l=20n $ drives the output buffer
Nclkn clkout outn vss vss nmos_rvt nfin=8 l=20n $ drives the output buffer
Coutn outn vss {cwire}
Cclkout clkout vss {cwire}
.ends
