* kozeff bare net step response, net $net
@PARAMETERS@

vstep $root 0 pwl(0 0 {tstart} 0 {tstart+tedge} 1)
$elements
.end
