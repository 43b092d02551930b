# False state at ss_cold once the mirror was degenerated

Symptom. The settling pass of the bgr_loop testbench at ss_cold (`signoff sim signoff/divot.toml
bgr_loop --corner ss_cold`) ended at 824 mV with vg at 12 mV, va at 0.69 V and vb at 0.81 V. It ran
on the first circuit of commit 9816a0d with the mirror's source resistors added and MP_HOLD still
in the start-up, a trial that was not committed.

Cause. The start-up's copy MP_COPY is degenerated like the mirror, so its current is bounded
however low vg goes, while MP_HOLD, a plain PMOS on vg, pulls hold up harder the lower vg goes. At
vg near 0 V MP_HOLD won against Q_T, hold stayed high and MN_PULL held vg down.

Fix. MP_HOLD is removed (commit 6178525). hold is lifted only by the series lift on sense and by
C_HOLD with the supply ramp, and emptied by Q_T, so the copy alone decides the release.
