Divot slow ramp: supply and trim pins ramp from 0 V over 1 ms, output settling after the ramp's end
.include spice/divot.spice
.include benches/harness.inc
.param tramp=1m
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
save v(vref)
tran 0.2u 1.13m 0 0.5u
linearize v(vref)
wrdata slow_ramp.txt v(vref)
.endc
.end
