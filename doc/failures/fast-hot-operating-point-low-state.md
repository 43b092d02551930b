# Operating points at ff_hot land in a low state once the amplifier grows

Symptom: with the amplifier's loads and pair at 16 times their gate area (loads 4/32 um, pair
32/8 um, four fingers each) in the built netlist of commit 7c890d4, `signoff sim
signoff/divot.toml noise --corner ff_hot --samples 0 --schematic` fails with "the operating point
gives 51.196 mV against 499.095 mV settled, so it left the working state". The bgr_loop bench
fails at ff_hot in the same way, and so do 9 times the area (loads 3/24 um, pair 24/6 um) and the
16 times pair drawn as one or two fingers. The settling pass reaches 499.1 mV in each case, and
tt, ss_cold and ff_wcs_cold run normally.

Cause: two things meet at ff_hot.

Newton never converges there from the settled nodesets, with the committed sizes as well. Every
operating point at ff_hot goes through gmin stepping, which is why a noise run takes 187 s at
ff_hot against about 20 s at the other corners (three operating points of about a minute each). The
cause shows with one npn13G2 unit under the ff_hot header:

    I1 0 a dc 1n
    XQ a a 0 0 npn13G2 nx=1 selft=0
    .nodeset v(a)=0.4

Newton stops and gmin stepping takes over for any nodeset on a below about 0.5 V, the exact
solution (0.354 V) included, and converges at once with no nodeset or one of 0.5 V or more. The
same happens with 200 nA. It converges with hbt_typ, at 27 C, or with the bcs scale of the
emitter resistance (vbic_re = 0.73) set back to 1, and it does not with reltol=1e-2, 1000
iterations, other shunts or other gmin values.

The fallback then lands in a low state: vref at 51 mV, va and vb at 3 and 8 mV, vg at 1.26 V,
hold at 0.96 V. With its inputs near 0 V the NMOS pair has no common-mode range, leakage leaves vb
a few mV above va, stage1 falls to 0.71 V, and MP_STAGE2 holds vg high against MN_PULL, which is
weak on purpose. This state is a DC solution. With the 16 times amplifier a transient with DC
supplies, started from it, stayed at 51.2 mV for 3 ms. With the committed amplifier a transient
started from the same node voltages (uic) stayed at 51.3 to 51.4 mV for 400 us and had reached
499.8 mV by 1 ms, and there the fallback (true gmin stepping after the dynamic one fails) happens
to reach the working state. So the statement beside MP_LIFT, that the zero-current state is no DC
solution, does not hold at ff_hot. The supply-ramp start-up does not meet the low state, since
C_HOLD keeps the start-up on through the ramp.

Fix: the start-up's wake path (commit be62493, doc/startup_full_supply.rst) draws from the
amplifier's load diode while hold is high and sense is low, so the state is no DC solution any
more. With it the ff_hot operating points of bgr_loop and noise land in the working state (499.86
mV, `signoff sim signoff/divot.toml bgr_loop noise --corner ff_hot` on commit 4571237), still
through gmin stepping, so each still takes minutes.

Before that fix, none was found, so the amplifier kept its sizes. These did not give the working state at ff_hot
with the 16 times amplifier: itl1=1000, reltol=1e-3, abstol, vntol and gmin changes, pivrel,
1 TOhm shunts, KLU, spice3 gmin stepping from 1e-10 S, a gminfactor of 2 or 1e9, source
stepping alone, copynodesets, nodedamping, ngspice's transient operating point over 300 us with
and without its supply ramp, the nodesets of the bipolar nodes left out, and those nodesets
raised to 0.55 V (Newton then converges in 4 s, to the low state). Before the amplifier can grow,
either the settled benches need an operating point that does not rest on Newton from nodesets at
ff_hot, or the start-up must leave no low DC state at ff_hot, for instance by holding vg down
harder than the second stage can pull it up while hold is high.

## Newton at ff_hot: cause and fix

Cause: ngspice starts every VBIC transistor's junctions at the first iteration of an operating
point (its junction initialisation) at a critical voltage that it computes from the model's
saturation current at tnom, not at the temperature of the run. For one npn13G2 unit under hbt_bcs
that start is 1.08 V at 85 C and 0.90 V at 27 C, while the settled junctions sit at 0.36 V
(emitter2), 0.43 V (va) and 0.49 V (sense) at ff_hot, 0.48 to 0.58 V at tt and 0.60 to 0.68 V at
ss_cold and ff_wcs_cold. The nodesets hold the terminals of each transistor during those first
iterations, so its internal nodes have to come down from about 0.6 to 0.7 V above the terminals at
ff_hot, and Newton does not converge from there. This was shown on the diode-connected unit with
its terminal held by a voltage source and no nodeset: at 85 C Newton failed for 0.45 V and below
and converged in 11 iterations at 0.5 V; at 27 C it failed at 0.3 V and converged at 0.4 V. The
vbic_re scale and the temperature only move where the iterations happen to land; at 85 C with the
nodeset fixed at 0.354 V, 40, 60, 75 and 80 C failed while 50, 70, 100 and 125 C converged.

Fix: the bench deck of every settled testbench sets each bipolar transistor off (`alter ... off=1`,
one line for each instance, taken by sim/settle.py from the internal nodes that the settling pass
saves) ahead of its check. An instance that is off starts its junctions at 0 V and keeps them there
while the nodesets hold the nets, and the first free iteration takes them from the nets, which are
already the solution. The flag acts only in those first iterations, so it changes no solution: on
the bgr_loop deck at ff_hot the operating point by Newton in 4 iterations (2.4 s) matched the one
that gmin stepping reached after 2435 iterations (2 minutes 20 s) to 13 nV on every node. The check
of the settled output within 1 mV is unchanged. The single unit with the 0.354 V nodeset converges
in 4 iterations off, against 236 and gmin stepping without it.


Run times, `signoff sim signoff/divot.toml bgr_loop noise --corner tt,ss_cold,ff_hot,ff_wcs_cold
--samples 0 -j 2`, seconds a run from its first to its last file: on b8d4d48 the bgr_loop runs at
ff_hot took 411 s (351 s at temp=85, 383 s at vdd=1.08) and the noise run at ff_hot 345 s, each
operating point through dynamic and then true gmin stepping, and every other run 22 to 29 s. On
48e6141 every run took 21 to 26 s with no gmin stepping in any log, ff_hot included (bgr_loop
23 s, of which 7 s from the settled state; noise 24 s), with the same figures as before. psrr,
psrr_ac and buf_loop at the four corners took 19 to 27 s each on 48e6141 with no gmin stepping and
their rows met, and the model testbench at ff_hot gave 0.1702 mV against its 1 mV limit.
