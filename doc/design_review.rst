Second review of the plan: cases that held
==========================================

The second review's cases, as found by simulating the shortest thing that shows each one. Both held.

Case 1: the detector's result returns to zero on the clock edge that reads it
--------------------------------------------------------------------------------

A return-to-zero flag from the detector would clear as the logic reads it, or be gone before the edge.
The detector's comparators (``strongarm_det``) now hold their decision in a NOR latch after the
precharged nodes, until the next strobe's decision; only the sub-ADC's comparators return to zero in
PH1. The routed logic's input constraint for SETTLED belongs to the logic's flow, which is not built
yet; it stands on the pending list.

Case 2: the flag accepts codes below the best code
---------------------------------------------------

Held at the typical corner: with a replica identical to the main, the flag first passed two codes below
the lowest code at which the main settles to 1.2 mV. The proposed fix (replica stages 1 and 2 at 0.7 of
the main's current) made the flag non-monotonic in the code, because the replica's switch-bank current
per unit, and with it its dead zone, fell too. The replica instead gets about 60 mV more switch-gate drive
and a PH2 that rises 1.5 ns late, so the strobe at half the amplify phase reads its first overshoot,
which falls steadily with the code. The cal bench prints each code's replica error, flag and main
settling error.
