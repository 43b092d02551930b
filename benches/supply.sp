Divot supply: idle supply current after start-up, load excluded
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
save i(vdd) v(vref)
tran 50n 150u 0 0.25u
* mean over last 20 us
meas tran idd avg i(vdd) from=130u to=150u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
