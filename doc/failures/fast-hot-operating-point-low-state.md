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
