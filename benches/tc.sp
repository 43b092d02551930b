Divot tc: mid-code output over -40 to 85 C at the corner's process and supply
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

.control
* Each temperature starts from its own supply ramp, so that no step of a sweep can carry a false
* state along.
save v(vref)
shell rm -f tc.txt
foreach t $temperatures
  option temp = $t
  tran 0.5u 110u 109u 0.5u
  let last = v(vref)[length(v(vref)) - 1]
  echo "$t $&last" >> tc.txt
end
.endc
.end
