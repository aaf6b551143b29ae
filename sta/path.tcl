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

foreach query $env(QUERIES) {
  lassign $query from from_edge to to_edge
  puts "ufleak path $from $from_edge $to $to_edge"
  report_checks -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to] \
    -path_delay max -unconstrained -format json -digits 6
  puts "ufleak end"
}

if {$env(WRITE_SDF) ne ""} {
  write_sdf -digits 4 -include_typ $env(WRITE_SDF)
}
