# Buffer bias copy ran 35% high

Symptom. An operating point at tt in the buffer's own testbench, on the circuit of that time,
showed the copy of the first bias leg carrying 1.35 times ibias. The tail followed it, and the
buffer would have drawn about 2.8 uA instead of 2.1 uA. The fix landed with the buffer's first
commit, 0e9a611.

Cause. The first bias leg copied ibias with two 1 um by 4 um NMOS devices, a diode and its copy.
The copy's drain sits on the PMOS bias diode near 0.9 V while the diode's own drain is at about
0.23 V, and in weak inversion these wide devices are so sensitive to drain voltage that the copy
ran high. A small sweep of NMOS sizes showed that narrow devices err far less than wide ones at
the same length.

Fix. The diode and the copy are each built from two 0.3 um by 10 um devices in series, which
brings the copy to 1.04 times ibias at every corner (commit 0e9a611). The tail is 19 times the PMOS
diode rather than 20, so that it still lands on 2.0 uA at tt. Since commit 87c1325 about half of
the PMOS diode's current comes from Q_TAIL instead (doc/failures/buffer-shift-temperature-sink.md).
