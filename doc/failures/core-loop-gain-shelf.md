# Bandgap loop oscillating once the amplifier gained its bias floor

Symptom. The bgr_loop testbench at ff MOS, wcs passives, 1.08 V, -40 C read -18 degrees at
660 kHz, and the startup testbench there oscillated between 380 and 490 mV. This was the first try
of the bias floor, on the circuit of commit 9816a0d with a 10 MOhm rhigh from vdd to nbias added
and not committed.

Cause. The first circuit's nulling resistor (11 units, 545 kOhm) was more than twice 1/gm of
MP_STAGE2, so the left-half-plane zero sat near 50 kHz, below the vg pole. The loop gain then had
a shelf from 50 to 500 kHz at -3 to -4 dB, with only about 3 dB of gain margin. The floor raised
the first stage's transconductance, which lifted the shelf above 0 dB where the phase was near
-180 degrees.

Fix. With the degenerated mirror the loop has about 12 dB less gain, so Cc is 45 um square (3 pF)
and Rz 5 units (about 240 kOhm), near 1/gm of the second stage (commit 6178525). On that commit the
bgr_loop testbench reads 74 to 86 degrees at every corner and crossing, and the gain margin at tt
is about 15 dB.
