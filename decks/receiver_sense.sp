* kozeff receiver capacitance through a sense source, kit $kit, corner $corner, $cell pin $pin
$models
$netlist
.temp $temp

vsupply vdd 0 $vdd

* both input edges in one transient, the pin current read through the 0 V source
vdrive drive 0 pwl($points)
vsense drive pin 0
$sides

xcell $ports $cell
cload out 0 $load
.end
