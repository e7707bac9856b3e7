# Timing constraints of qt_logic

set clk_period 62.5
set io_delay [expr {0.2 * $clk_period}]

# Sample clock, from the chip with 1 ns edges
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 1.0 [all_inputs]

# edge_in comes from the edge detector's flip-flop pair and XOR, which clk
# also clocks. Its delay after clk is taken as 0.2 to 3 ns, a bound rather
# than a measured figure.
set edge_early 0.2
set edge_late 3.0

# Ripple counter
# Stage 0 toggles on edge_in, which we time as a clock in step with clk. It
# is high for one clk period at most once every two, so a 125 ns clock high
# for 62.5 ns is its fastest case. Each later stage gets a generated clock on
# the gate after the stage before, that stage's clock divided by 2. Nothing
# in the ripple is a false path or has a delay of its own: each stage's output
# is timed into the clk domain from its own edge with the ripple as clock
# latency, so the ripple and the logic behind it must settle within one clk
# period after edge_in rises.
#
# The clock tree builder crashes on the generated clocks and would build a
# tree for edge_in's fanout into the logic, so these clocks are made only once
# the tree is built (::clock_tree_built, set by the flow's post-CTS step and by
# the timing script). Until then edge_in is an input of the clk domain.

# Nearest register clock pins behind the nets, through buffers and inverters
proc clock_pins_behind {frontier} {
  set found {}
  for {set level 0} {$level < 8 && [llength $frontier] > 0} {incr level} {
    set next {}
    foreach item $frontier {
      lassign $item driver net parity
      foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
        if {[get_property $load is_register_clock]} {
          lappend found [list $driver $load $parity]
          continue
        }
        set cell [get_cells -of_objects $load]
        set lib_cell [get_lib_cells -of_objects $cell]
        set inverting [get_property $lib_cell is_inverter]
        if {$inverting || [get_property $lib_cell is_buffer]} {
          foreach output [get_pins -of_objects $cell -filter "direction == output"] {
            set output_net [get_nets -quiet -of_objects $output]
            if {$output_net ne ""} {
              lappend next [list $output $output_net [expr {($parity + $inverting) % 2}]]
            }
          }
        }
      }
    }
    if {[llength $found] > 0} {
      break
    }
    set frontier $next
  }
  return $found
}

# The next ripple stage behind a stage's clock pin, or nothing after the last
proc ripple_link {clock_pin} {
  set found [clock_pins_behind [register_outputs $clock_pin]]
  if {[llength $found] > 1} {
    error "[get_full_name $clock_pin] clocks [llength $found] registers behind it"
  }
  return [lindex $found 0]
}

# Output nets of the register behind a clock pin
proc register_outputs {clock_pin} {
  set outputs {}
  set register [get_cells -of_objects $clock_pin]
  foreach pin [get_pins -of_objects $register -filter "direction == output"] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne ""} {
      lappend outputs [list $pin $net [string match *_N [get_property $pin lib_pin_name]]]
    }
  }
  return $outputs
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  unset_input_delay -clock clk [get_ports edge_in]
  create_clock -name edge -period [expr {2 * $clk_period}] \
    -waveform [list 0 $clk_period] [get_ports edge_in]
  set_clock_latency -source -early $edge_early [get_clocks edge]
  set_clock_latency -source -late $edge_late [get_clocks edge]

  # Stage 0 is the register on edge_in that clocks another one behind it.
  set first_stages {}
  foreach item [clock_pins_behind [list [list [get_ports edge_in] [get_nets edge_in] 0]]] {
    if {[ripple_link [lindex $item 1]] ne ""} {
      lappend first_stages [lindex $item 1]
    }
  }
  if {[llength $first_stages] != 1} {
    error "edge_in clocks [llength $first_stages] ripple counters, not one"
  }
  set master_source [get_ports edge_in]
  set clock_pin [lindex $first_stages 0]
  set ripple_stage 1
  while {[set link [ripple_link $clock_pin]] ne ""} {
    lassign $link gate_output next_clock_pin inverted
    if {[get_cells -of_objects $gate_output] eq [get_cells -of_objects $clock_pin]} {
      error "ripple stage $ripple_stage has no gate between its registers"
    }
    set options [list -name ripple$ripple_stage -source $master_source -divide_by 2]
    if {$inverted} {
      lappend options -invert
    }
    create_generated_clock {*}$options $gate_output
    set master_source $gate_output
    set clock_pin $next_clock_pin
    incr ripple_stage
  }
} else {
  set_input_delay -min $edge_early -clock clk [get_ports edge_in]
  set_input_delay -max $edge_late -clock clk [get_ports edge_in]
}

# Ports of the clk domain
set data_inputs [all_inputs -no_clocks]
set data_inputs [lsearch -all -inline -not -exact $data_inputs [get_ports edge_in]]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
