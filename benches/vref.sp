Divot vref: mid-code output at the corner, 10 pF and a sink
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref divot

.control
op
let vref_mv = v(vref)*1000
let offset_mv = (v(xdut.xassembly.va) - v(xdut.xassembly.vb))*1000
let idd_ua = -i(vdd)*1e6
echo "vref_mv = $&vref_mv"
echo "va_minus_vb_mv = $&offset_mv"
echo "idd_op_ua = $&idd_ua"

* load regulation from no sink to 1 uA
alter isink dc = 0
op
set unloaded = "$&v(vref)"
alter isink dc = 1u
op
let load_reg_mv = (v(vref) - $unloaded)*1000
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
