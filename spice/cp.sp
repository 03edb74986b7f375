* hanzet charge pump
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda vss

* reference input, 8 fins at 2x length for matching and flicker
Nin ibias ibias vss vss nmos_lvt nfin=8 l=40n

* fine ratio 8, 9, 10 or 11 eighths: one fin per eighth at 2x length, switches twice as wide
Nf0 pf ibias vss vss nmos_lvt nfin=8 l=40n
Nf1 f1 ibias vss vss nmos_lvt nfin=1 l=40n
Nf1s pf trim0 f1 vss nmos_lvt nfin=2 l=20n
Nf2 f2 ibias vss vss nmos_lvt nfin=2 l=40n
Nf2s pf trim1 f2 vss nmos_lvt nfin=4 l=20n
Npf pf pf vdda vdda pmos_lvt nfin=30 l=40n

* coarse ratio 11, 17, 26 or 40 thirtieths from thermometer segments of 11, 6, 9 and 14 fins,
* so each trim step is 9.5 to 13 percent; the 30-fin diode puts the current that the loop needs
* between trim 4 and 11 at every corner, band and N
Nth1 th1 trim2 vdda vdda pmos_lvt nfin=1 l=20n
Nth2 seg1b trim3 th1 vdda pmos_lvt nfin=1 l=20n
Nth3 seg1b trim2 vss vss nmos_lvt nfin=1 l=20n
Nth4 seg1b trim3 vss vss nmos_lvt nfin=1 l=20n
Nth5 seg2b trim3 vdda vdda pmos_lvt nfin=1 l=20n
Nth6 seg2b trim3 vss vss nmos_lvt nfin=1 l=20n
Nth7 seg3b trim2 vdda vdda pmos_lvt nfin=1 l=20n
Nth8 seg3b trim3 vdda vdda pmos_lvt nfin=1 l=20n
Nth9 seg3b trim2 th2 vss nmos_lvt nfin=1 l=20n
Nth10 th2 trim3 vss vss nmos_lvt nfin=1 l=20n
Nc0 nd pf vdda vdda pmos_lvt nfin=11 l=40n
Nc1 c1 pf vdda vdda pmos_lvt nfin=6 l=40n
Nc1s nd seg1b c1 vdda pmos_lvt nfin=6 l=20n
Nc2 c2 pf vdda vdda pmos_lvt nfin=9 l=40n
Nc2s nd seg2b c2 vdda pmos_lvt nfin=9 l=20n
Nc3 c3 pf vdda vdda pmos_lvt nfin=14 l=40n
Nc3s nd seg3b c3 vdda pmos_lvt nfin=14 l=20n

* half of icp into the cascoded diode, at the density of the down source that mirrors it 2:1
Ndc nd vbnc nds vss nmos_lvt nfin=18 l=20n
Nds nds nd vss vss nmos_lvt nfin=18 l=40n

* cascode gates from narrow long diodes; vbpc follows icp so the up source keeps about 100 mV
Nbn1 vbnc pf vdda vdda pmos_lvt nfin=8 l=40n
Nbn2 vbnc vbnc vss vss nmos_lvt nfin=1 l=40n
Nbp1 vbpc nd vss vss nmos_lvt nfin=2 l=40n
Nbp2 vbpc vbpc vdda vdda pmos_lvt nfin=1 l=80n

* amplifier tails, 5 uA
Nbt1 vbt vbt vdda vdda pmos_lvt nfin=4 l=40n
Nbt2 vbt ibias vss vss nmos_lvt nfin=4 l=40n

* output branch, steered to dump while off; 30 and 36 fins keep the sources near weak
* inversion for the 150 mV at the window ends, and the switches drop under 20 mV
Nps a vbp vdda vdda pmos_lvt nfin=30 l=40n
Npc b vbpc a vdda pmos_lvt nfin=30 l=20n
Npw vctrl upb b vdda pmos_slvt nfin=12 l=20n
Npd dump up b vdda pmos_slvt nfin=12 l=20n
Nnw vctrl dn c vss nmos_slvt nfin=18 l=20n
Nnd dump dnb c vss nmos_slvt nfin=18 l=20n
Nnc c vbnc d vss nmos_lvt nfin=36 l=20n
Nns d nd vss vss nmos_lvt nfin=36 l=40n

* half-size replica with both switches on
Nrps ra vbp vdda vdda pmos_lvt nfin=15 l=40n
Nrpc rb vbpc ra vdda pmos_lvt nfin=15 l=20n
Nrpw rep vss rb vdda pmos_slvt nfin=6 l=20n
Nrnw rep vdda rc vss nmos_slvt nfin=9 l=20n
Nrnc rc vbnc rd vss nmos_lvt nfin=18 l=20n
Nrns rd nd vss vss nmos_lvt nfin=18 l=40n

* replica amplifier sets vbp so that rep equals vctrl; four mos capacitors between vbp and rep,
* one for each sign of their difference, give it a miller pole
Xmatch rep vctrl vbp ibias vbt vdda vss cp_amp tail=4 mirror=6 drive=2
Ncm1 vbp rep vbp vss nmos_lvt nfin=40 l=20n
Ncm2 rep vbp rep vss nmos_lvt nfin=40 l=20n
Ncm3 vbp rep vbp vdda pmos_lvt nfin=40 l=20n
Ncm4 rep vbp rep vdda pmos_lvt nfin=40 l=20n

* dump follows vctrl; 64-fin output stage for a whole icp, 200 nm capacitors for stability
Xdump vctrl dump dump ibias vbt vdda vss cp_amp tail=4 mirror=4 drive=64
Ncd1 vss dump vss vss nmos_lvt nfin=40 l=200n
Ncd2 vdda dump vdda vdda pmos_lvt nfin=40 l=200n

* wire load
Cw01 pf vss {cwire}
Cw02 f1 vss {cwire}
Cw03 f2 vss {cwire}
Cw04 th1 vss {cwire}
Cw05 th2 vss {cwire}
Cw06 seg1b vss {cwire}
Cw07 seg2b vss {cwire}
Cw08 seg3b vss {cwire}
Cw09 c1 vss {cwire}
Cw10 c2 vss {cwire}
Cw11 c3 vss {cwire}
Cw12 nd vss {cwire}
Cw13 nds vss {cwire}
Cw14 vbnc vss {cwire}
Cw15 vbpc vss {cwire}
Cw16 vbt vss {cwire}
Cw17 a vss {cwire}
Cw18 b vss {cwire}
Cw19 c vss {cwire}
Cw20 d vss {cwire}
Cw21 dump vss {cwire}
Cw22 ra vss {cwire}
Cw23 rb vss {cwire}
Cw24 rep vss {cwire}
Cw25 rc vss {cwire}
Cw26 rd vss {cwire}
Cw27 vbp vss {cwire}
Cw28 vctrl vss {cwire}
.ends cp

* complementary-input amplifier, out rises with inp; slvt pairs keep one pair working at each end
* of the window. The output cascodes take their gates from the opposite diodes, which cancels most
* of the mirrors' systematic offset; the replica amplifier's 6-fin diodes set the density at which
* that offset stays within 3 mV at the window ends at slow.
.subckt cp_amp inp inn out vbn vbp vdda vss tail=1 mirror=1 drive=2
Nn1 pa inp tn vss nmos_slvt nfin=4 l=20n
Nn2 pb inn tn vss nmos_slvt nfin=4 l=20n
Nnt tn vbn vss vss nmos_lvt nfin={tail} l=40n
Np1 nc inp tp vdda pmos_slvt nfin=4 l=20n
Np2 nf inn tp vdda pmos_slvt nfin=4 l=20n
Npt tp vbp vdda vdda pmos_lvt nfin={tail} l=40n
Npa pa pa vdda vdda pmos_lvt nfin={mirror} l=40n
Npb pb pb vdda vdda pmos_lvt nfin={mirror} l=40n
Npbo x1 pb vdda vdda pmos_lvt nfin={mirror} l=40n
Npbc nc nc x1 vdda pmos_lvt nfin={2*mirror} l=20n
Nnc nc nc vss vss nmos_lvt nfin={mirror} l=40n
Nnf nf nf vss vss nmos_lvt nfin={mirror} l=40n
Nnfo x2 nf vss vss nmos_lvt nfin={mirror} l=40n
Nnfc pa pa x2 vss nmos_lvt nfin={2*mirror} l=20n
Npao x3 pa vdda vdda pmos_lvt nfin={drive} l=40n
Npac out nf x3 vdda pmos_lvt nfin={2*drive} l=20n
Nnco x4 nc vss vss nmos_lvt nfin={drive} l=40n
Nncc out pa x4 vss nmos_lvt nfin={2*drive} l=20n
Cw1 pa vss {cwire}
Cw2 pb vss {cwire}
Cw3 tn vss {cwire}
Cw4 nc vss {cwire}
Cw5 nf vss {cwire}
Cw6 tp vss {cwire}
Cw7 x1 vss {cwire}
Cw8 x2 vss {cwire}
Cw9 x3 vss {cwire}
Cw10 x4 vss {cwire}
.ends cp_amp
