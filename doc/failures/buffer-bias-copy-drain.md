# Buffer bias copy ran 35% high

The first buffer bias leg copied ibias with two 1 um by 4 um NMOS devices, a diode and its copy. The copy's drain sits on the PMOS bias diode near 0.9 V while the diode's own drain is at about 0.23 V, and in weak inversion these wide devices are so sensitive to drain voltage that the copy carried 1.35 times ibias at tt. The tail followed it, and the buffer would have drawn about 2.8 uA instead of 2.1 uA. The op deck of the buffer bench (op_tt.sp in the buffer's run folder) showed it, and a small sweep of NMOS sizes showed that narrow devices err far less than wide ones at the same length. The diode and the copy are now built each from two 0.3 um by 10 um devices in series, which brings the copy to 1.04 times ibias at every corner. The tail is 19 times the PMOS diode rather than 20, so that it still lands on 2.0 uA at tt.
