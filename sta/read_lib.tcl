# Read one Liberty file named by LIBERTY and list the cells OpenSTA built
read_liberty $env(LIBERTY)
set cells [get_lib_cells -quiet */*]
puts "ufleak cells [llength $cells]"
foreach cell $cells {
  puts "ufleak cell [get_name $cell]"
}
