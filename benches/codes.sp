Divot codes: every trim code on the transistor ladder, buffer and decoder, each read at the end of a start-up
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref divot

.control
* each code from its own supply ramp; alterparam and reset keep the sample's mismatch
save v(vref)
shell rm -f codes.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  tran 0.5u 150u 149u 0.5u
  let last = v(vref)[length(v(vref)) - 1]
  echo "$k $&last" >> codes.txt
end
.endc
.end
