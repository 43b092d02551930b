Divot noise: output noise at vref, mid code, 10 pF load, from the settled state
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot

* ngspice refuses .noise under KLU. Sparse is this build's default, and it is set here so that
* no header or init file can select KLU for this bench
.option sparse

.control
* the supply is the input source, as .noise needs one with an AC value
alter vdd ac = 1

* low band, 0.1 to 10 Hz
noise v(vref) vdd dec 20 0.1 10
let noise_01_10_uvrms = noise2.onoise_total*1e6
echo "noise_01_10_uvrms = $&noise_01_10_uvrms"
wrdata noise_low.txt noise1.onoise_spectrum

* high band, 10 Hz to 100 kHz, and the density at 1 kHz on its grid
noise v(vref) vdd dec 20 10 100k
let noise_10_100k_uvrms = noise4.onoise_total*1e6
echo "noise_10_100k_uvrms = $&noise_10_100k_uvrms"
wrdata noise_high.txt noise3.onoise_spectrum
let frequency = real(noise3.frequency)
let off = abs(frequency[40]/1k - 1)
if off > 1e-6
  echo "noise error: point 40 of the high band is not at 1 kHz"
else
  let noise_1k_nv_rthz = noise3.onoise_spectrum[40]*1e9
end
echo "noise_1k_nv_rthz = $&noise_1k_nv_rthz"
.endc
.end
