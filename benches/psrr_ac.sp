Divot psrr_ac: supply rejection over frequency, from the settled state
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
* ripple on vdd alone
alter @vdd[acmag] = 1
save v(vref)
ac dec 20 100 10meg
let rejection_db = -db(v(vref))
wrdata psrr_ac.txt rejection_db
meas ac psrr_100hz_db find rejection_db at=100
meas ac psrr_1khz_db find rejection_db at=1k
meas ac psrr_10khz_db find rejection_db at=10k
meas ac psrr_100khz_db find rejection_db at=100k
meas ac psrr_1mhz_db find rejection_db at=1meg
let worst = vecmin(rejection_db)
echo "psrr_worst_db = $&worst"
.endc
.end
