# Timestep too small at the start-up's sense diode

make tc-mismatch on commit 8960b44 lost sample 3: its start-up at -40 C stopped after 4.1 us of
the supply ramp with a timestep too small at Q_S, the start-up's sense diode, after singular-matrix
warnings on the R_S string. The same deck with the trapezoidal rule, or with 10 TOhm from every
node to ground, ran to the end and read 498.6 mV.

Cause. Gear integration, which the benches took to get past a Q1 unit under the 1 uA sink at ss
MOS with bcs passives, struggled at a diode carrying no current through a string of 32 resistors
in the cold.

Fix. benches/harness.inc keeps Gear and adds .option rshunt=1e13 (commit 07beb59). A 10 TOhm shunt
draws 0.1 pA at 1 V, far below the picoamperes that hold runs on when hot.
