Output stage biased from leg T
==============================

Failure
-------

The first output stage took the bias of its current source from the mirror's
leg T, and VDRV did not hold the mirror currents at their working point.

Cause
-----

Leg T's gate is driven from VDRV through the split-gate mirror. Biasing the
output stage from T closes a second loop from VDRV through T's current back
into the VDRV node, and its sign is positive: VDRV falling raises T's current,
which pulls VDRV further down.

Fix
---

VDRV is driven by one NMOS (xno in vref_amp) that sinks against the mirror's
leg P. Leg P shares T's gate structure, so its current follows the core, but
it feeds VDRV from above and the local loop is negative. The same NMOS takes
the plate charge at each evaluate start, so the input pair carries none of it.
