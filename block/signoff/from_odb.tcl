# The routed block as sign-off reads it, written from the block's database: DEF (for the merged
# GDS) and Verilog with power pins and every cell (for LVS).
# openroad -no_init -exit from_odb.tcl   env: OG_ODB, OG_DEF, OG_VERILOG
read_db $::env(OG_ODB)
write_def $::env(OG_DEF)
write_verilog -include_pwr_gnd $::env(OG_VERILOG)
