* ring bias, pump reference current and preset levels

.subckt bias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda vss

* enable
Nenp enb en vdda vdda pmos_rvt nfin=2 l=20n
Nenn enb en vss vss nmos_rvt nfin=2 l=20n

* reference ladder of ten equal resistors at about 36 uA, so every tap is a fixed fraction of vdda
* and settles from a gate kick in about 0.1 ns under the control pairs' gates; it drives gates only.
* At 2 kOhm a step its thermal noise at the taps is about 5% of the bias's noise power
Rlad9 vdda t9 {2e3*rfilter_scale}
Rlad8 t9 t8 {2e3*rfilter_scale}
Rlad7 t8 t7 {2e3*rfilter_scale}
Rlad6 t7 t6 {2e3*rfilter_scale}
Rlad5 t6 t5 {2e3*rfilter_scale}
Rlad4 t5 t4 {2e3*rfilter_scale}
Rlad3 t4 t3 {2e3*rfilter_scale}
Rlad2 t3 t2 {2e3*rfilter_scale}
Rlad1 t2 t1 {2e3*rfilter_scale}
Rlad0 t1 t0 {2e3*rfilter_scale}
* 128 fins keep the switch's drop near 2 mV, a 0.3% offset on the lowest tap
Nladsw t0 en vss vss nmos_lvt nfin=128 l=20n

* iref is the gate-source voltage of a diode over rb, so it does not follow vdda and stays within
* 5% at the corners; the diode runs on a quarter of iref (0.3 mA), and a small current from t7
* keeps the loop away from the zero-current state. That current grows with vdda, and taken from t3
* it moved iref by 0.2% per 10 mV. Thermal noise of the reference and its copies, referred to vctrl,
* sets the ring's jitter, so iref is 1.27 mA and the copies into the ring current carry 1 to 1.5 mA.
* Their noise falls as the square root of the current at the same density, and every gate level
* stays where it was, so the pump and the preset buffers still copy about 10 and 65 uA
Nvgsp vgs gref vdda vdda pmos_rvt nfin=256 l=40n
Nvgsx vgs t7 vdda vdda pmos_rvt nfin=32 l=160n
* lvt at l = 160 nm runs the diode near its zero-temperature-coefficient density, so from 0 to 100 C
* iref moves by under 0.6% and the ring at a fixed vctrl by under 0.7% at every corner (an rvt diode at
* 40 nm lost 5% of iref and 1.6 to 3% of frequency). What remains is the ring's own drift, so a change
* to the ring's stages or rail needs this checked again
Nvgs vgs vgs vss vss nmos_lvt nfin=128 l=160n

* reference amplifier holds rtop at vgs; 0.5 mA, so its input noise stays a tenth of the bias's
Namptail amptail t3 vdda vdda pmos_rvt nfin=256 l=80n
Nampa gfold rtop amptail vdda pmos_slvt nfin=512 l=40n
Nampb gref vgs amptail vdda pmos_slvt nfin=512 l=40n
Nampla gfold gfold vss vss nmos_rvt nfin=512 l=40n
Namplb gref gfold vss vss nmos_rvt nfin=512 l=40n
* power-down: gfold low so the amplifier lets go of gref
Nfoldoff gfold enb vss vss nmos_rvt nfin=64 l=20n
Nrefoff gref en vdda vdda pmos_rvt nfin=64 l=20n

* iref through rb, and its copy out of ibias
Nrefp rtop gref vdda vdda pmos_rvt nfin=1024 l=40n
* sets iref to 1.27 mA at tt and 25 C
rb rtop vss {317.2*rfilter_scale}
* about 10 uA for the pump, a 128th of iref
Nibias ibias gref vdda vdda pmos_rvt nfin=8 l=40n

* nmos copy of iref for the fixed ring share and the buffer tails. The copies that make the ring
* current are at 160 nm, so their output resistance holds it within 0.2% per 10 mV of vdda
Nnrefp nref gref vdda vdda pmos_rvt nfin=4096 l=160n
Nnref nref nref vss vss nmos_rvt nfin=1536 l=160n

* preset buffers at unity gain, 65 uA tails, so each settles into the filter's C1 and C2 to 1 mV
* within 300 ns at slow; each load sits near its output level, which keeps the systematic offset
* to a few mV; pmos pairs for the two lower levels
Nlowtail lowtail gref vdda vdda pmos_rvt nfin=64 l=40n
Nlowa lowfold t3 lowtail vdda pmos_slvt nfin=16 l=40n
Nlowb vpreset_low vpreset_low lowtail vdda pmos_slvt nfin=16 l=40n
Nlowla lowfold lowfold vss vss nmos_slvt nfin=16 l=40n
Nlowlb vpreset_low lowfold vss vss nmos_slvt nfin=16 l=40n
Nmidtail midtail gref vdda vdda pmos_rvt nfin=64 l=40n
Nmida midfold t5 midtail vdda pmos_slvt nfin=16 l=40n
Nmidb vpreset_mid vpreset_mid midtail vdda pmos_slvt nfin=16 l=40n
Nmidla midfold midfold vss vss nmos_rvt nfin=16 l=40n
Nmidlb vpreset_mid midfold vss vss nmos_rvt nfin=16 l=40n
Nhightail hightail nref vss vss nmos_rvt nfin=96 l=160n
Nhigha highfold t7 hightail vss nmos_lvt nfin=16 l=40n
Nhighb vpreset_high vpreset_high hightail vss nmos_lvt nfin=16 l=40n
Nhighla highfold highfold vdda vdda pmos_lvt nfin=16 l=40n
Nhighlb vpreset_high highfold vdda vdda pmos_lvt nfin=16 l=40n

* ring current: the diode is their gate (vbp) and 1.6 times the ring's current sources (3840 fins),
* so the ring takes about 0.6 of the summed current. The diode's noise and the noise of every
* branch that it sums fall as the square root of its size. The sources grew five times for
* matching while the diode stayed, because scaling the bias with them would add about 18 mW
Nsum vbp vbp vdda vdda pmos_rvt nfin=6144 l=80n
Nsumoff vbp en vdda vdda pmos_rvt nfin=16 l=20n

* fixed share, equal to the nref branch (1.45 mA)
Nfix vbp nref vss vss nmos_rvt nfin=1536 l=160n

* control share: eight pairs, each steering about 90 uA from its tap of the
* divider towards vctrl, taps a tenth of vdda apart, so the tuning curve is straight across the window
* and its range is a fixed fraction of the ring current at every corner
* nmos pairs for the upper taps, pulling from vbp
Nup5tail up5 nref vss vss nmos_rvt nfin=128 l=160n
Nup5a vbp vctrl up5 vss nmos_lvt nfin=64 l=40n
Nup5b vdda t5 up5 vss nmos_lvt nfin=64 l=40n
Nup6tail up6 nref vss vss nmos_rvt nfin=128 l=160n
Nup6a vbp vctrl up6 vss nmos_lvt nfin=64 l=40n
Nup6b vdda t6 up6 vss nmos_lvt nfin=64 l=40n
Nup7tail up7 nref vss vss nmos_rvt nfin=128 l=160n
Nup7a vbp vctrl up7 vss nmos_lvt nfin=64 l=40n
Nup7b vdda t7 up7 vss nmos_lvt nfin=64 l=40n
Nup8tail up8 nref vss vss nmos_rvt nfin=128 l=160n
Nup8a vbp vctrl up8 vss nmos_lvt nfin=64 l=40n
Nup8b vdda t8 up8 vss nmos_lvt nfin=64 l=40n
Nup9tail up9 nref vss vss nmos_rvt nfin=128 l=160n
Nup9a vbp vctrl up9 vss nmos_lvt nfin=64 l=40n
Nup9b vdda t9 up9 vss nmos_lvt nfin=64 l=40n
* pmos pairs for the lower taps, collected on sumn and pulled from vbp by a copy
Ndown2tail down2 gref vdda vdda pmos_rvt nfin=384 l=160n
Ndown2a vss vctrl down2 vdda pmos_slvt nfin=64 l=40n
Ndown2b sumn t2 down2 vdda pmos_slvt nfin=64 l=40n
Ndown3tail down3 gref vdda vdda pmos_rvt nfin=384 l=160n
Ndown3a vss vctrl down3 vdda pmos_slvt nfin=64 l=40n
Ndown3b sumn t3 down3 vdda pmos_slvt nfin=64 l=40n
Ndown4tail down4 gref vdda vdda pmos_rvt nfin=384 l=160n
Ndown4a vss vctrl down4 vdda pmos_slvt nfin=64 l=40n
Ndown4b sumn t4 down4 vdda pmos_slvt nfin=64 l=40n
Nsumn sumn sumn vss vss nmos_rvt nfin=1024 l=160n
Nsumncopy vbp sumn vss vss nmos_rvt nfin=1024 l=160n

* vbn holds the ring's enable switches on, and low in power-down
Nvbnon vbn enb vdda vdda pmos_rvt nfin=4 l=20n
Nvbnoff vbn enb vss vss nmos_rvt nfin=4 l=20n

Cenb enb vss {cwire}
Ct9 t9 vss {cwire}
Ct8 t8 vss {cwire}
Ct7 t7 vss {cwire}
Ct6 t6 vss {cwire}
Ct5 t5 vss {cwire}
Ct4 t4 vss {cwire}
Ct3 t3 vss {cwire}
Ct2 t2 vss {cwire}
Ct1 t1 vss {cwire}
Ct0 t0 vss {cwire}
Cgfold gfold vss {cwire}
Cgref gref vss {cwire}
Camptail amptail vss {cwire}
Cvgs vgs vss {cwire}
Crtop rtop vss {cwire}
Cibias ibias vss {cwire}
Cnref nref vss {cwire}
Clowtail lowtail vss {cwire}
Clowfold lowfold vss {cwire}
Clow vpreset_low vss {cwire}
Cmidtail midtail vss {cwire}
Cmidfold midfold vss {cwire}
Cmid vpreset_mid vss {cwire}
Chightail hightail vss {cwire}
Chighfold highfold vss {cwire}
Chigh vpreset_high vss {cwire}
Cup5 up5 vss {cwire}
Cup6 up6 vss {cwire}
Cup7 up7 vss {cwire}
Cup8 up8 vss {cwire}
Cup9 up9 vss {cwire}
Cdown2 down2 vss {cwire}
Cdown3 down3 vss {cwire}
Cdown4 down4 vss {cwire}
Csumn sumn vss {cwire}
Cvbp vbp vss {cwire}
Cvbn vbn vss {cwire}

.ends bias
