# Routed netlist with power pins, for LVS: the block's database written back as Verilog.
# openroad -no_init -exit pwr_verilog.tcl   env: OG_ODB, OG_OUT
read_db $::env(OG_ODB)
write_verilog -include_pwr_gnd $::env(OG_OUT)
