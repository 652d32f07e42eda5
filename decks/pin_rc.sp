* kozeff pin capacitance by rc charging, kit $kit, corner $corner, $cell pin $pin
$models
$netlist
.temp $temp
@PARAMETERS@

vsupply vdd 0 {vdd}

* step through the series resistor
vstep drive 0 pwl(0 {pin_from} {tdelay} {pin_from} {tdelay+tedge} {pin_to})
rseries drive pin {resistance}

xcell $ports $cell
cload out 0 {cload}
.end
