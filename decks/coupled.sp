* kozeff coupled reference batch $batch, kit $kit, corner $corner, victim driver $driver
$models
.include $netlist
.temp $temp

vsupply vdd 0 $vdd
$sources
$groups
.end
