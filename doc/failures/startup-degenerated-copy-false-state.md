# False state at ss_cold once the mirror was degenerated

With the mirror's source resistors added to the first circuit, and MP_HOLD still in the start-up
(a trial that was not committed), the settling pass of the bgr_loop deck at ss_cold ended at
824 mV with vg at 12 mV, va at 0.69 V and vb at 0.81 V.

Cause. The start-up's copy MP_COPY is degenerated like the mirror, so its current is bounded
however low vg goes, while MP_HOLD, a plain PMOS on vg, pulls hold up harder the lower vg goes.
At vg near 0 V MP_HOLD won against Q_T, hold stayed high and MN_PULL held vg down.

Fix. MP_HOLD is removed (commit 6178525). hold is lifted only by the series lift on sense and by
C_HOLD with the supply ramp, and emptied by Q_T, so the copy alone decides the release.
