# Routed netlist and parasitics for sign-off timing
read_db $::env(WORK)/results/ihp-sg13g2/controller/base/5_route.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
write_spef $::env(WORK)/signoff/controller.spef

# drop the fillers, which have no Liberty view
write_verilog -remove_cells {sg13g2_fill_1 sg13g2_fill_2} $::env(WORK)/signoff/controller.v
