* kozeff reference batch $batch, kit $kit, corner $corner, $kind sinks
$models
$netlist
.temp $temp

vsupply vdd 0 $vdd
$sources
$pairs
.end
