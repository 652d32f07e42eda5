* kozeff path $path, kit $kit, corner $corner, $edge input
$models
$netlist
.temp $temp

vsupply vdd 0 $vdd
vin in 0 pwl($points)

$stages
.end
