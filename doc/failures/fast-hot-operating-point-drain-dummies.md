# Operating points at ff_hot slower with the drain dummies

Symptom. On the core of commit d7f7403, the bgr_loop testbench of signoff/divot_core.toml at ff_hot
took 809 s, against 473 s on commit be62493, each run alone. `signoff sim signoff/divot.toml
bgr_loop buf_loop psrr noise --corner ff_hot --samples 0 -j 2` took 310 to 749 s a run, where the
CI run of bb5172e, on a loaded machine, took 251 to 370 s. Every run reached the working state
(vref 499.85 mV) and met its rows, the noise row aside, which stays on signoff/pending.

Cause. Every operating point at ff_hot goes through gmin stepping
(doc/failures/fast-hot-operating-point-low-state.md), and its dynamic stepping now takes about 2.4
times as many steps. The eight dummy gates that join the pair's and the loads' drains to
themselves add nonlinear devices on stage1 and stage1_a. A scratch netlist of the same drawing
without them took 418 s, and one that kept Magic's junction figures on them 541 s, so the length
of the stepping also swings with small changes.

Fix. The dummies stay, since they keep every finger's diffusion alike. The settled testbenches
now start every bipolar transistor off in their operating points' first iterations (commit
48e6141, doc/failures/fast-hot-operating-point-low-state.md), so the ff_hot operating points
converge by Newton and no longer go through gmin stepping, with the dummies or without them.
