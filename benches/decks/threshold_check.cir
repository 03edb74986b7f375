threshold check: one nmos with and without the delvtrand that the sensitivity runs apply
.include header.sp

.param shift = -0.02
.param gate = 0.4

Vnominal dnominal 0 {vdd}
Vshifted dshifted 0 {vdd}
Vgate gate 0 {gate}
Nnominal dnominal gate 0 0 nmos_rvt nfin=3 l=20n
Nshifted dshifted gate 0 0 nmos_rvt nfin=3 l=20n delvtrand={shift}

.control
op
print i(Vnominal) i(Vshifted)
.endc
.end
