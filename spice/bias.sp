* ring bias, pump reference current and preset levels

.subckt bias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda vss

* enable
Nenp enb en vdda vdda pmos_rvt nfin=2 l=20n
Nenn enb en vss vss nmos_rvt nfin=2 l=20n

* divider of ten equal diodes in weak inversion, exact to 0.1 mV at every corner
Nstr9 vdda vdda t9 vss nmos_lvt nfin=16 l=40n
Nstr8 t9 t9 t8 vss nmos_lvt nfin=16 l=40n
Nstr7 t8 t8 t7 vss nmos_lvt nfin=16 l=40n
Nstr6 t7 t7 t6 vss nmos_lvt nfin=16 l=40n
Nstr5 t6 t6 t5 vss nmos_lvt nfin=16 l=40n
Nstr4 t5 t5 t4 vss nmos_lvt nfin=16 l=40n
Nstr3 t4 t4 t3 vss nmos_lvt nfin=16 l=40n
Nstr2 t3 t3 t2 vss nmos_lvt nfin=16 l=40n
Nstr1 t2 t2 t1 vss nmos_lvt nfin=16 l=40n
Nstr0 t1 t1 t0 vss nmos_lvt nfin=16 l=40n
Nstrsw t0 en vss vss nmos_rvt nfin=4 l=20n

* iref is the gate-source voltage of a diode over rb, so it does not follow vdda and stays within
* 5% at the corners; the diode runs on a copy of iref, and a small current from t3 keeps the
* loop away from the zero-current state
Nvgsp vgs gref vdda vdda pmos_rvt nfin=8 l=40n
Nvgsx vgs t3 vdda vdda pmos_rvt nfin=1 l=160n
Nvgs vgs vgs vss vss nmos_rvt nfin=4 l=40n

* reference amplifier holds rtop at vgs
Namptail amptail t3 vdda vdda pmos_rvt nfin=2 l=80n
Nampa gfold rtop amptail vdda pmos_slvt nfin=4 l=40n
Nampb gref vgs amptail vdda pmos_slvt nfin=4 l=40n
Nampla gfold gfold vss vss nmos_rvt nfin=4 l=40n
Namplb gref gfold vss vss nmos_rvt nfin=4 l=40n
* power-down: gfold low so the amplifier lets go of gref
Nfoldoff gfold enb vss vss nmos_rvt nfin=2 l=20n
Nrefoff gref en vdda vdda pmos_rvt nfin=2 l=20n

* iref through rb, and its copy out of ibias
Nrefp rtop gref vdda vdda pmos_rvt nfin=8 l=40n
rb rtop vss {40e3*rfilter_scale}
Nibias ibias gref vdda vdda pmos_rvt nfin=8 l=40n

* nmos copy of iref for the fixed ring share and the buffer tails
Nnrefp nref gref vdda vdda pmos_rvt nfin=8 l=40n
Nnref nref nref vss vss nmos_rvt nfin=3 l=40n

* preset buffers at unity gain, 20 uA tails; pmos pairs for the two lower levels
Nlowtail lowtail gref vdda vdda pmos_rvt nfin=16 l=40n
Nlowa lowfold t3 lowtail vdda pmos_slvt nfin=4 l=40n
Nlowb vpreset_low vpreset_low lowtail vdda pmos_slvt nfin=4 l=40n
Nlowla lowfold lowfold vss vss nmos_slvt nfin=4 l=40n
Nlowlb vpreset_low lowfold vss vss nmos_slvt nfin=4 l=40n
Nmidtail midtail gref vdda vdda pmos_rvt nfin=16 l=40n
Nmida midfold t5 midtail vdda pmos_slvt nfin=4 l=40n
Nmidb vpreset_mid vpreset_mid midtail vdda pmos_slvt nfin=4 l=40n
Nmidla midfold midfold vss vss nmos_rvt nfin=4 l=40n
Nmidlb vpreset_mid midfold vss vss nmos_rvt nfin=4 l=40n
Nhightail hightail nref vss vss nmos_rvt nfin=6 l=40n
Nhigha highfold t7 hightail vss nmos_lvt nfin=4 l=40n
Nhighb vpreset_high vpreset_high hightail vss nmos_lvt nfin=4 l=40n
Nhighla highfold highfold vdda vdda pmos_lvt nfin=4 l=40n
Nhighlb vpreset_high highfold vdda vdda pmos_lvt nfin=4 l=40n

* ring current on a low-density diode, so the devices feeding it keep their headroom
Nsum sum sum vdda vdda pmos_rvt nfin=96 l=40n
Nsumoff sum en vdda vdda pmos_rvt nfin=2 l=20n
Nvbnp vbn sum vdda vdda pmos_rvt nfin=96 l=40n

* fixed share, four times iref
Nfix sum nref vss vss nmos_rvt nfin=12 l=40n

* control share: eight pairs, each steering about a third of iref from its tap of the
* divider towards vctrl, taps a tenth of vdda apart, so the tuning curve is straight across the window
* and its range is a fixed fraction of the ring current at every corner
* nmos pairs for the upper taps, pulling from sum
Nup5tail up5 nref vss vss nmos_rvt nfin=1 l=40n
Nup5a sum vctrl up5 vss nmos_lvt nfin=2 l=40n
Nup5b vdda t5 up5 vss nmos_lvt nfin=2 l=40n
Nup6tail up6 nref vss vss nmos_rvt nfin=1 l=40n
Nup6a sum vctrl up6 vss nmos_lvt nfin=2 l=40n
Nup6b vdda t6 up6 vss nmos_lvt nfin=2 l=40n
Nup7tail up7 nref vss vss nmos_rvt nfin=1 l=40n
Nup7a sum vctrl up7 vss nmos_lvt nfin=2 l=40n
Nup7b vdda t7 up7 vss nmos_lvt nfin=2 l=40n
Nup8tail up8 nref vss vss nmos_rvt nfin=1 l=40n
Nup8a sum vctrl up8 vss nmos_lvt nfin=2 l=40n
Nup8b vdda t8 up8 vss nmos_lvt nfin=2 l=40n
Nup9tail up9 nref vss vss nmos_rvt nfin=1 l=40n
Nup9a sum vctrl up9 vss nmos_lvt nfin=2 l=40n
Nup9b vdda t9 up9 vss nmos_lvt nfin=2 l=40n
* pmos pairs for the lower taps, collected on sumn and pulled from sum by a copy
Ndown2tail down2 gref vdda vdda pmos_rvt nfin=3 l=40n
Ndown2a vss vctrl down2 vdda pmos_slvt nfin=2 l=40n
Ndown2b sumn t2 down2 vdda pmos_slvt nfin=2 l=40n
Ndown3tail down3 gref vdda vdda pmos_rvt nfin=3 l=40n
Ndown3a vss vctrl down3 vdda pmos_slvt nfin=2 l=40n
Ndown3b sumn t3 down3 vdda pmos_slvt nfin=2 l=40n
Ndown4tail down4 gref vdda vdda pmos_rvt nfin=3 l=40n
Ndown4a vss vctrl down4 vdda pmos_slvt nfin=2 l=40n
Ndown4b sumn t4 down4 vdda pmos_slvt nfin=2 l=40n
Nsumn sumn sumn vss vss nmos_rvt nfin=8 l=40n
Nsumncopy sum sumn vss vss nmos_rvt nfin=8 l=40n

* diodes for the ring's starving devices, one eighth of a stage
Nvbn vbn vbn vss vss nmos_rvt nfin=8 l=40n
Nvbpn vbp vbn vss vss nmos_rvt nfin=8 l=40n
Nvbp vbp vbp vdda vdda pmos_rvt nfin=12 l=40n

* power-down: vbp high, vbn low
Nvbpoff vbp en vdda vdda pmos_rvt nfin=4 l=20n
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
Csum sum vss {cwire}
Cvbp vbp vss {cwire}
Cvbn vbn vss {cwire}
.ends bias
