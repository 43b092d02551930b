Divot tc: mid-code output over -40 to 85 C at the corner's process and supply
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref divot

.control
* two sweeps outwards from 27 C, each step starting from the last
dc temp 27 -40 -5
wrdata tc_cold.txt v(vref)
op
dc temp 27 85 5
wrdata tc_hot.txt v(vref)
.endc
.end
