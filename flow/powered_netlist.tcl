# with the cells' supply pins, for the sleep bench at transistor level
write_verilog -include_pwr_gnd -remove_cells [find_physical_only_masters] \
  $::env(RESULTS_DIR)/6_final_pwr.v
