yosys -import

set libraries $::env(ACC_LIBERTY)
set dont_use {}
foreach cell $::env(ACC_DONT_USE) {
    lappend dont_use -dont_use $cell
}
set liberty_args {}
foreach library $libraries {
    lappend liberty_args -liberty $library
}
set output $::env(ACC_NETLIST)
set folder [file dirname $output]

read_liberty -overwrite -setattr liberty_cell -lib {*}$libraries
read_slang -D SYNTHESIS --compat=vcs -Wextra -Wconversion -Werror --top hanzet_acc {*}$::env(ACC_SOURCES)
hierarchy -check -top hanzet_acc
yosys proc
check -assert

# the kit flow's synthesis steps, so the paths match what it will place
set adders $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
synth -top hanzet_acc -flatten -run :fine -extra-map $adders
synth -top hanzet_acc -run fine: -extra-map $adders
yosys rename -wire -suffix _reg {t:$_*DFF*}
opt -purge
extract_fa
techmap -map $::env(ACC_PLATFORM)/yoSys/cells_adders_R.v
techmap
opt -fast -purge
techmap -map $::env(ACC_PLATFORM)/yoSys/cells_latch_R.v
dfflibmap -liberty $::env(ACC_DFF_LIBERTY) {*}$dont_use
opt
setundef -zero

set constraints [open $folder/abc.constr w]
puts $constraints "set_driving_cell BUFx2_ASAP7_75t_R"
puts $constraints "set_load 3.898"
close $constraints
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script {*}$liberty_args {*}$dont_use \
    -constr $folder/abc.constr -D 1250

splitnets
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
check -assert -mapped
tee -o $folder/cells.txt stat {*}$liberty_args
write_verilog -noattr -noexpr $output
