Divot startup: supply and trim pins ramp from 0 V over 10 us, output settling
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
save v(vref)
tran 50n 130u 0 0.25u
linearize v(vref)
wrdata startup.txt v(vref)
.endc
.end
