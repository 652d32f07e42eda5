* kozeff driver bench, kit $kit, corner $corner
$models
.include $netlist
.temp $temp
@PARAMETERS@

vsupply vdd 0 {vdd}
$instances
.end
