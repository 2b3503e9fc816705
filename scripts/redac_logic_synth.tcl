yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(LOGIC_GATES)  ;# from mk/logic.mk, which also sets TMPDIR=/tmp for abc
set rtl {
    rtl/redac_logic.sv rtl/redac_sequencer.sv rtl/redac_trim_register.sv rtl/redac_cal_control.sv
    rtl/redac_cal_counter.sv rtl/redac_clock_gate.sv rtl/redac_reset_sync.sv rtl/redac_sync.sv
}

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top redac_logic {*}$rtl

# MAP
synth -top redac_logic -flatten
# Power-domain and probe cells are left to the flow, as its own dont_use list does.
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# CHECK
check -assert
select -assert-none {t:$*}
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
