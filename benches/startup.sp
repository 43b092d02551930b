Divot startup: supply and trim pins ramp from 0 V over 10 us, output settling
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref divot

.control
save v(vref)
tran 50n 160u
linearize v(vref)
wrdata startup.txt v(vref)
.endc
.end
