# Routed torgm_ctrl netlist from the flow into Yosys JSON (yosys -c, run from the repository root)

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# The cells are read as black boxes first, so every instance keeps named
# pins in the JSON netlist and none is guessed.
read_liberty -lib $liberty
read_verilog build/flow/torgm_ctrl_routed.v
hierarchy -check -top torgm_ctrl

# checks and netlist
check -assert
select -assert-none {t:$*}
tee -o build/torgm_ctrl.stat stat -liberty $liberty
write_json build/torgm_ctrl.json
