Divot codes: every ladder tap on the transistor ladder, buffer and decoder, stepped through after one start-up
.include spice/divot.spice
.include benches/harness.inc
.param settle=100u window=20u edge=10n
* The tap count comes from benches/codes.py, which takes it from divot.trim.
.csparam taps={taps} settle={settle} window={window} stop_time={settle+taps*window}

* macro on the counter's pins
Xdut vdd 0 count0 count1 count2 count3 count4 count_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3
+ vref divot

* Binary count from code 0 after the start-up, one code each window. After code 31 the count wraps
* to 0 as trim_sink rises, so codes 0 to 9 then reach the ten taps of the sink window.
Vcount0 step0 0 PULSE(0 {vdd} {settle+window} {edge} {edge} {window-edge} {2*window})
Vcount1 step1 0 PULSE(0 {vdd} {settle+2*window} {edge} {edge} {2*window-edge} {4*window})
Vcount2 step2 0 PULSE(0 {vdd} {settle+4*window} {edge} {edge} {4*window-edge} {8*window})
Vcount3 step3 0 PULSE(0 {vdd} {settle+8*window} {edge} {edge} {8*window-edge} {16*window})
Vcount4 step4 0 PULSE(0 {vdd} {settle+16*window} {edge} {edge} {16*window-edge} {32*window})
Vcount_sink step_sink 0 PWL(0 0 {settle+32*window} 0 {settle+32*window+edge} {vdd})

* counter pins through kit buffers
Xcount0 count0 step0 drive 0 sg13g2_buf_1
Xcount1 count1 step1 drive 0 sg13g2_buf_1
Xcount2 count2 step2 drive 0 sg13g2_buf_1
Xcount3 count3 step3 drive 0 sg13g2_buf_1
Xcount4 count4 step4 drive 0 sg13g2_buf_1
Xcount_sink count_sink step_sink drive 0 sg13g2_buf_1

.control
* one start-up, then every tap
save v(vref)
tran 0.5u $&stop_time 0 0.5u
shell rm -f codes.txt

* Each tap is read 0.5 us before the next edge. A failed meas would leave the previous reading in
* place, so each reading starts at 0 V and fails.
let k = 0
while k < taps
  let at = settle + (k + 1)*window - 0.5e-6
  let reading = 0
  meas tran reading find v(vref) at=$&at
  echo "$&k $&reading" >> codes.txt
  let k = k + 1
end
.endc
.end
