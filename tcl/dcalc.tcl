# one reference row of a linked design: case analysis on the side ports, the input slew, then the timed
# values of the driver output and every sink, the driver arc's enabled groups and report_dcalc's text (under
# ccs_ceff, the arcs that took the CCS path)

# OpenSTA's default, until kozeff_pair sets another
set kozeff_calculator dmp_ceff_elmore

proc kozeff_row {id in_port in_pin out_pin cases slew out_edge sinks} {
  foreach port [all_inputs] {
    unset_case_analysis $port
  }
  foreach {port value} $cases {
    set_case_analysis $value [get_ports $port]
  }

  # every port gets a transition, so that none keeps the one an earlier row gave it
  set_input_transition 0 [all_inputs]
  set_input_transition $slew [get_ports $in_port]

  # OpenSTA's delay calculation still takes slews through arcs from pins held by case analysis, so the
  # arcs from the driver's side pins are disabled for the row and enabled again after it
  set instance [get_cells -of_objects [get_pins $in_pin]]
  set output [get_property [get_pins $out_pin] lib_pin_name]
  set sides {}
  foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
    if {[get_full_name $pin] ne $in_pin} {
      lappend sides [get_property $pin lib_pin_name]
    }
  }
  foreach side $sides {
    set_disable_timing -from $side -to $output $instance
  }

  # timing is brought up to date before any pin is queried, because get_property on a pin whose timing
  # is stale stops OpenSTA 3.1 with a segmentation fault
  report_checks -unconstrained > /dev/null
  puts "kozeff: row $id"
  report_edges -from $in_pin -to $out_pin
  if {$::kozeff_calculator eq "ccs_ceff"} {
    # report_dcalc under ccs_ceff stops OpenSTA 3.1 with a segmentation fault, and its text would be that of
    # the dmp_ceff_elmore fallback in any case, so the delays are found again with the CCS debug lines on,
    # which name the cell and output edge of every arc that took the CCS path
    puts "kozeff: ccs"
    sta::set_debug ccs_dcalc 1
    sta::delays_invalid
    sta::find_delays
    sta::set_debug ccs_dcalc 0
    report_checks -unconstrained > /dev/null
  } else {
    puts "kozeff: dcalc"
    report_dcalc -from $in_pin -to $out_pin -digits 6
  }
  puts "kozeff: timed"
  foreach pin [concat [list $out_pin] $sinks] {
    set object [get_pins $pin]
    puts "kozeff: pin $pin [get_property $object arrival_max_$out_edge] [get_property $object slew_max_$out_edge]"
  }
  puts "kozeff: end $id"

  foreach side $sides {
    unset_disable_timing -from $side -to $output $instance
  }
}

proc kozeff_pair {verilog top calculator spef} {
  read_verilog $verilog
  link_design $top
  # the calculator is set before the parasitics are read, since it decides how they are reduced
  sta::set_delay_calculator $calculator
  set ::kozeff_calculator $calculator
  read_spef $spef
  puts "kozeff: pair $top $calculator"
}

# a coupled group, its coupling capacitors grounded at read time and scaled by the factor, or kept
proc kozeff_coupled {verilog top calculator spef coupling} {
  read_verilog $verilog
  link_design $top
  sta::set_delay_calculator $calculator
  set ::kozeff_calculator $calculator
  if {$coupling eq "keep"} {
    read_spef -keep_capacitive_coupling $spef
  } else {
    read_spef -coupling_reduction_factor $coupling $spef
  }
  puts "kozeff: pair $top $calculator $coupling"
}
