Divot supply dip: after the start-up, the supply and the pins fall to 0 V and then to 0.4 V for 50 us each
.include spice/divot.spice
.include benches/harness.inc
.param dip_at=70u dip_level=0 dip2_at=230u dip2_level=0.4
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
save v(vref)
tran 50n 390u 0 0.2u
linearize v(vref)
wrdata supply_dip.txt v(vref)
.endc
.end
