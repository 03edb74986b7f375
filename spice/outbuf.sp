* hanzet output buffer

.subckt outbuf in out vddd vss
Np1 mid in vddd vddd pmos_rvt nfin=12 l=20n $ taper of about four to the output stage
Nn1 mid in vss vss nmos_rvt nfin=10 l=20n $ taper of about four to the output stage
Np2 out mid vddd vddd pmos_rvt nfin=56 l=20n $ 20 fF in 19 ps at the slow corner
Nn2 out mid vss vss nmos_rvt nfin=40 l=20n $ 20 fF in 19 ps at the slow corner
Cmid mid vss {cwire}
Cout out vss {cwire}
.ends
