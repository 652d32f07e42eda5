# reads the library once, then every coupled group twice, with its coupling capacitors grounded and kept
# the caller sets library and groups (a flat list of verilog, spef, top module and the group's nets)
read_liberty $library
puts "kozeff: library $library"

foreach {verilog spef top nets} $groups {
    foreach mode {grounded kept} {
        puts "kozeff: group $top $mode"
        read_verilog $verilog
        link_design $top
        if {$mode == "kept"} {
            read_spef -keep_capacitive_coupling $spef
        } else {
            read_spef $spef
        }
        foreach net $nets {
            puts "kozeff: net $net"
            report_net -digits 6 $net
        }
        report_parasitic_annotation -report_unannotated
    }
}
puts "kozeff: end"
