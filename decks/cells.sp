* kozeff driver bench, kit $kit, corner $corner
$models
$netlist
.temp $temp

vsupply vdd 0 $vdd
$instances
.end
