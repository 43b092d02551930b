Divot psrr: DC supply rejection around the corner's supply, inside 1.08 to 1.32 V
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
* sweep within the supply range
let nominal = @vdd[dc]
let low = nominal - 0.06
let high = nominal + 0.06
if low < 1.08
  let low = 1.08
end
if high > 1.32
  let high = 1.32
end
dc vdd $&low $&high 0.01

* change over the sweep
let points = length(v(vref))
let change = abs(v(vref)[points-1] - v(vref)[0])
let span = v(vdd)[points-1] - v(vdd)[0]
let psrr_db = 20*log10(span/change)
let slope_uv_per_v = change/span*1e6
echo "psrr_db = $&psrr_db"
echo "vref_per_vdd_uv_per_v = $&slope_uv_per_v"
.endc
.end
