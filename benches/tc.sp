Divot tc: mid-code output over -40 to 85 C at the corner's process and supply
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref divot

.control
dc temp -40 85 5
wrdata tc.txt v(vref)
.endc
.end
