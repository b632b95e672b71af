yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/synth/asscyc10_ctrl.v

# same exclusions as the kit's OpenROAD platform
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set exclusions {}
foreach cell $dont_use {
  lappend exclusions -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/asscyc10_ctrl.sv rtl/asscyc10_combiner.sv rtl/asscyc10_clock_gate.sv --top asscyc10_ctrl \
  --blackboxed-module asscyc10_clock_gate
hierarchy -check -top asscyc10_ctrl

# clock gates onto the kit's integrated cell; the exclusions below keep the mapper from
# choosing it, and do not touch an instance placed here
techmap -map [file join [file dirname [info script]] clock_gate_map.v]
hierarchy -check -top asscyc10_ctrl

synth -top asscyc10_ctrl -flatten
opt_clean -purge

dfflibmap -liberty $liberty {*}$exclusions
opt
abc -liberty $liberty {*}$exclusions
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty

file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output

# renamed copy, so a testbench can hold the register-transfer and gate-level models side by side
yosys rename asscyc10_ctrl asscyc10_ctrl_gates
write_verilog -noattr -noexpr -nohex -nodec [file rootname $output]_gates.v

# counts
set netlist [open $output]
set text [read $netlist]
close $netlist
set cells [regexp -all -line {^\s*sg13g2_\w+\s} $text]
set flip_flops [regexp -all -line {^\s*sg13g2_s?df\w+\s} $text]
set clock_gates [regexp -all -line {^\s*sg13g2_lgcp_1\s} $text]
if {$cells == 0 || $flip_flops == 0} {
  error "no cells found in $output"
}
puts "cells = $cells"
puts "flip_flops = $flip_flops"
puts "clock_gates = $clock_gates"
