# Timestep too small at the start-up's sense diode

Symptom. `make tc-mismatch` on commit 8960b44 lost sample 3. Its start-up at -40 C stopped after
4.1 us of the supply ramp with a timestep too small at Q_S, the start-up's sense diode, after
singular-matrix warnings on the R_S string. The same deck with the trapezoidal rule, or with
10 TOhm from every node to ground, ran to the end and read 498.6 mV. Later runs stopped the same
way. `make tc-mismatch` on c24be19 lost sample 1 at -27.5 C at an extracted Q2 unit, and `make
tc-split` on 9909720 lost 17 of 30 samples of its resistor group at -40 C at Q_S. In the CI run of
ba7902d the vref, tc and psrr testbenches at ss_cold stopped at an extracted Q2 unit 4 to 6 us
into the ramp. `make tc-mismatch` on eeb6661 still lost sample 1, whose start-up at -27.5 C
stopped at 2.9 us at an extracted Q2 unit under Gear and at 4.3 us at Q_S under the retry, each
with the step at 6.25e-19 s.

Cause. Gear integration, which the testbenches took to get past a Q1 unit under the 1 uA sink at ss
MOS with bcs passives, struggled at npn13G2 units carrying no current early in the ramp in the
cold. Batch decks of the sample that stopped on eeb6661 showed that the step collapses under the
truncation-error control, not for want of Newton iterations. 100 iterations a step (itl4) changed
nothing, while a step limit of 0.1 us or a looser truncation-error tolerance let both methods
through. ngspice's default trtol of 7 is met at the nearly dead npn13G2 units of the cold ramp only
by ever smaller steps.

Fix. benches/harness.inc runs Gear with 10 TOhm shunts and the default tolerance, and every
testbench runs through the runner in sim/ngspice.py (through sim.run, the testbench modules and
their sessions). It runs a stopped transient again with its step limited to 0.1 us, then with the
trapezoidal rule as well, then with a 20 ns step (sim.ngspice.RETRIES, commit b715e81), and prints
where it did. A 0.1 us step took each of the 9 codes that the last retry ladder below lost through
under Gear, at either tolerance and to the same outputs, and the sample that stopped under both
methods ended at 499.392 mV. A run that stops under all three settings still fails. These were tried before
and dropped:
- 10 TOhm shunts with Gear (commit 07beb59) mended sample 3 of 8960b44 but not the later stops.
- The trapezoidal rule with no shunts (commit f29f4c3) ran the three failing decks to the end, and
  the vref and tc testbenches at ss MOS, bcs passives, 1.08 V, -40 C, where the first circuit had
  failed with the trapezoidal rule, converged with both loads. It stopped the ss_cold runs of
  ba7902d, so the harness went back to Gear with 10 TOhm shunts (commit 93d3d45), under which `make
  crossings` and `make tc-mismatch` ran.
- A retry with the trapezoidal rule in the Python testbenches (commit eeb6661) still lost sample 1
  of `make tc-mismatch`.
- trtol=20 in benches/harness.inc ended the stopped deck at 499.392 mV under either method, the
  same as with a 0.1 us step limit and the default tolerance, but the vref testbench at ss_cold,
  which had run under Gear at the default, stopped at 5.3 us at Q_S. Each setting moves the cold
  ramp's steps, and none tried got through every run.
- gmin raised to 1e-11 S got through too but moved the output by 2.4 mV.
- A retry ladder of the trapezoidal rule and then Gear at trtol=20 still lost 9 of the 32 codes of
  the codes testbench at ss_cold under its last setting, all at 5.0 to 5.8 us, at Q_S or at the
  first Q1 or Q2 unit of the extracted core.
