Divot vref: mid-code output at the corner, 10 pF and a sink
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
* Every reading ends a start-up from a supply ramp, since an operating point found afresh can land
* in the zero-current state (doc/failures/operating-point-false-state.md).
save v(vref) v(xdut.xassembly.va) v(xdut.xassembly.vb) i(vdd)
tran 0.5u 200u 199u 0.5u
let last = length(v(vref)) - 1
let vref_mv = v(vref)[last]*1000
let offset_mv = (v(xdut.xassembly.va)[last] - v(xdut.xassembly.vb)[last])*1000
let idd_ua = -i(vdd)[last]*1e6
echo "vref_mv = $&vref_mv"
echo "va_minus_vb_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"

* load regulation, other load
let sink = @isink[dc]
let here = v(vref)[last]
if sink = 0
  alterparam iload = 1u
else
  alterparam iload = 0
end
reset
tran 0.5u 200u 199u 0.5u
let there = v(vref)[length(v(vref)) - 1]
if tran1.sink = 0
  let load_reg_mv = (there - tran1.here)*1000
else
  let load_reg_mv = (tran1.here - there)*1000
end
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
