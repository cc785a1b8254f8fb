yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(GATES_JSON)

# Probe and low-power cells are kept out, as in the kit's OpenROAD platform
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow*} {
  lappend dont_use -dont_use $pattern
}

# ELABORATE
read_liberty -lib $liberty
read_slang rtl/gmc_sequencer.sv rtl/gmc_tuner.sv rtl/gmc_digital.sv
hierarchy -check -top gmc_digital
synth -top gmc_digital -flatten

# MAP TO CELLS
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# REPORT AND WRITE
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_json $output
write_verilog -noattr [file rootname $output].v
