Start-up kick
=============

Failure
-------

A start-up that only pulled the amplifier's integrating node low late in
evaluate released the core far below its working current, and the loop then
took many periods to bring the current up.

Cause
-----

Every recharge copies VDRV onto the mirror gates. A kick that moves only the
amplifier node leaves VDRV, and so the gates after the next recharge, near
where they were. Once the detector released, the output stage also restarted
from x near 0 V and first had to charge its own node.

Fix
---

While the start-up is active, vref_startup sinks a few uA from VDRV onto a
replica of a branch device, so the next recharge hands every gate about its
working voltage. It also holds x on a replica of the output device at its
working current density, so the output stage holds VDRV there once the
start-up lets go. The clamp starts only in the first LATE after enable, and
the start-up lets go only in LATE, because every recharge looks like the
zero-current state. The release level is described in the note on the
start-up release level.
