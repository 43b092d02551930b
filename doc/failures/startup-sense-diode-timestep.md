# Timestep too small at the start-up's sense diode

make tc-mismatch on commit 8960b44 lost sample 3: its start-up at -40 C stopped after 4.1 us of
the supply ramp with a timestep too small at Q_S, the start-up's sense diode, after singular-matrix
warnings on the R_S string. The same deck with the trapezoidal rule, or with 10 TOhm from every
node to ground, ran to the end and read 498.6 mV.

Cause. Gear integration, which the benches took to get past a Q1 unit under the 1 uA sink at ss
MOS with bcs passives, struggled at npn13G2 units carrying no current early in the ramp in the cold.
10 TOhm shunts (commit 07beb59) mended sample 3 but not the next ones: make tc-mismatch on c24be19
lost sample 1 at -27.5 C at an extracted Q2 unit, and make tc-split on 9909720 lost 17 of 30
samples of its resistor group at -40 C at Q_S, all with a timestep too small.

Fix. benches/harness.inc names the trapezoidal rule and no shunts. With it the three failing decks
run to the end, and the vref and tc benches at ss MOS, bcs passives, 1.08 V, -40 C, where the
first circuit had failed with the trapezoidal rule, converge with both loads.

The trapezoidal rule then stopped the vref, tc and psrr benches at ss_cold on the extracted core,
at an extracted Q2 unit 4 to 6 us into the ramp, in the CI run of ba7902d. benches/harness.inc went
back to Gear with 10 TOhm shunts, under which make crossings and make tc-mismatch ran. Neither
setting converges in every run seen, so this stays open: a bench that retries a failed transient
with the other method is the fix not yet built.
