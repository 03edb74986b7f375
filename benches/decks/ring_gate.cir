gate capacitance of one ring stage on vbn and vbp
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param band = 3
.param vbn = 0.45
.param vbp = 0.25
.param frequency = 100meg

Vvdda vdda 0 {vdd}
* band lines as the ring's inverting drivers leave them
Vline0 line0 0 {vdd*(1-(band-2*floor(band/2)))}
Vline1 line1 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
Vline2 line2 0 {vdd*(1-floor(band/4))}
Vvbn vbn 0 {vbn} ac 1
Vvbp vbp 0 {vbp} ac 0

* a running ring takes no ac analysis, so one stage is held at its switching point, each input on
* its own output, on its own rail with an eighth of the ring's decoupling
Xstage outa outb outa outb vbn vbp line0 line1 line2 vring vdda 0 ring_stage
Ndecap 0 vring 0 0 nmos_slvt nfin=2500 l=100n

.ac lin 1 {frequency} {frequency}

.control
run
let cvbn = -imag(i(vvbn)) / (2 * pi * frequency)
print cvbn
alter vvbn ac = 0
alter vvbp ac = 1
run
let cvbp = -imag(i(vvbp)) / (2 * pi * frequency)
print cvbp
.endc
.end
