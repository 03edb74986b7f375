feedback divider at 4.2 GHz, loaded by the pfd
.include header.sp
.include netlist.sp
.include kit.sp
.include options.sp

.param nsel = 1
.param clock = 4.2g
.param edge = 20p
.param start = 0.5n
.param periods = 24
.param skipped = 3
.param source_ohms = 100
.param max_step = {1/(50*clock)}
.param stop = {start+(periods+skipped+1)*(7+nsel)/clock}

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* ratio select through kit buffers
Vnsel0 set_nsel0 0 {vddd*(nsel-2*floor(nsel/2))}
Xnsel0 0 vddd set_nsel0 nsel0 BUFx2_ASAP7_75t_R
Vnsel1 set_nsel1 0 {vddd*floor(nsel/2)}
Xnsel1 0 vddd set_nsel1 nsel1 BUFx2_ASAP7_75t_R

* clock from a source through two inverters on the analog rail, like the ring's pdiv buffer
Vclock clock_source 0 pulse(0 {vdd} {start} {edge} {edge} {1/(2*clock)-edge} {1/clock})
Rclock clock_source clock_in {source_ohms}
* a small first stage into one twice as strong, enough for real edges into the divider's clock
Nclock1 clock_mid clock_in vdda vdda pmos_lvt nfin=2 l=20n
Nclock2 clock_mid clock_in 0 0 nmos_lvt nfin=2 l=20n
Nclock3 clk clock_mid vdda vdda pmos_lvt nfin=4 l=20n
Nclock4 clk clock_mid 0 0 nmos_lvt nfin=4 l=20n

Xdiv clk nsel0 nsel1 fb vdda 0 div

* the pfd's fb input is the load, held in reset so that the operating point is defined
Ven en 0 0
Xpfd 0 fb en up upb dn dnb vdda 0 pfd

* A tighter charge tolerance keeps the kit buffers' inputs from stalling the time step, and klu
* runs this deck 10 to 25% faster than the default solver. Without any shunt the step still
* collapsed at 41.9 ns at fast on the inner node of the nsel0 kit buffer, so every node has
* 1 TOhm, which moved the delay at tt by 0.0001%
.options klu chgtol=1e-16 rshunt=1e12

.tran {max_step} {stop} 0 {max_step}
.control
run
wrdata divider.txt v(clk) v(fb)
.endc
.end
