# Port budgets follow the built tree: read the constraints again before the timing repair
set ::clock_tree_built 1
read_sdc $::env(DOBBIT_FLOW)/dobbit.sdc
repair_timing_helper
detailed_placement
