# Yosys synthesis of torgm_ctrl onto the sg13g2 standard cells (yosys -c, run from the repository root)

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}
file mkdir build

# The cells are read as black boxes first, so every mapped instance keeps
# named pins in the JSON netlist and none is guessed.
read_liberty -lib $liberty
read_slang rtl/torgm_ctrl.sv
hierarchy -check -top torgm_ctrl

# generic synthesis and mapping
synth -top torgm_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge

# constants and pass-through wires
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# checks and netlist
check -assert
select -assert-none {t:$*}
tee -o build/torgm_ctrl.stat stat -liberty $liberty
write_json build/torgm_ctrl.json
write_verilog -noattr build/torgm_ctrl.v
