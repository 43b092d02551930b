Divot codes: every trim code on the transistor ladder, buffer and decoder
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref divot

.control
shell rm -f codes.txt
let code = 0
while code < 32
  let bit = 0
  let weight = 1
  while bit < 5
    let level = floor(code/weight) - 2*floor(code/(2*weight))
    let volts = level*@vdd[dc]
    alter vpin$&bit dc = volts
    let bit = bit + 1
    let weight = 2*weight
  end
  op
  echo "$&code $&v(vref)" >> codes.txt
  let code = code + 1
end
.endc
.end
