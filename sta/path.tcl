# Time each query of QUERIES ({from edge to edge} ...) on one path case, with SPEF or SDF where named
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
read_sdc $env(SDC)
if {$env(SPEF) ne ""} {
  read_spef $env(SPEF)
}
if {$env(SDF) ne ""} {
  read_sdf $env(SDF)
  puts "ufleak annotation"
  report_annotated_delay -report_unannotated
  puts "ufleak end"
}
set_cmd_units -time ns

foreach query $env(QUERIES) {
  lassign $query from from_edge to to_edge
  puts "ufleak path $from $from_edge $to $to_edge"
  report_checks -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to] \
    -path_delay max -unconstrained -format json -digits 6
  puts "ufleak end"
}

# Every timing edge out of every input port and instance pin, cell arcs and wires
foreach pin [concat [get_ports -quiet -filter "direction == input"] [get_pins -quiet */*]] {
  puts "ufleak edges [get_full_name $pin]"
  report_edges -from $pin -digits 6
  puts "ufleak end"
}

if {$env(WRITE_SDF) ne ""} {
  write_sdf -digits $env(SDF_DIGITS) -include_typ $env(WRITE_SDF)
}
