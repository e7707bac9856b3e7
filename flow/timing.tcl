# Routed qt_logic at one Liberty corner, with the flow's parasitics and a 5 % derate

foreach name {QT_LIBERTY QT_NETLIST QT_SPEF QT_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "timing: $name is not set or not readable"
    exit 1
  }
}

read_liberty $::env(QT_LIBERTY)
read_verilog $::env(QT_NETLIST)
link_design qt_logic

set ::clock_tree_built 1
read_sdc $::env(QT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(QT_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every register clocked and every endpoint constrained
if {![check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops]} {
  puts stderr "timing: check_setup found unclocked or unconstrained parts"
  exit 1
}

# Every driven net annotated
# Drivers without loads (an unused input, the tree's dummy loads) carry no
# parasitics in the flow's SPEF, so only drivers with loads count here.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set missing 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set net [get_nets -quiet $name]
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    set net [get_nets -quiet -of_objects $pin]
  }
  if {$net ne "" && $net ne "NULL" &&
      [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    puts stderr "timing: no parasitics for $name"
    incr missing
  }
}
if {$missing > 0} {
  exit 1
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
