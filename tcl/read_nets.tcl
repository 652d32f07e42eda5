# reads the library once, then every net with its wrapper and reports it
# the caller sets library and nets (a flat list of verilog, spef, top module and net)
read_liberty $library
puts "kozeff: library $library"

foreach {verilog spef top net} $nets {
    puts "kozeff: net $top"
    read_verilog $verilog
    link_design $top
    read_spef $spef
    report_net -digits 6 $net
    report_parasitic_annotation -report_unannotated
}
puts "kozeff: end"
