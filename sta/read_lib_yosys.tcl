# Read one Liberty file named by LIBERTY as blackbox cells and list them in CELL_LIST
yosys read_liberty -lib $::env(LIBERTY)
yosys tee -q -o $::env(CELL_LIST) select -list =A:blackbox
