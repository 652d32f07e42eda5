* kozeff receiver capacitance from the driving source's current, kit $kit, corner $corner, $cell pin $pin
$models
$netlist
.temp $temp

vsupply vdd 0 $vdd

* one input edge per transient, the pin current read through its own source
vdrive pin 0 pwl($points)
$sides

xcell $ports $cell
cload out 0 $load
.end
