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

While the detector is set, vref_startup sinks 4 to 8 uA from VDRV onto a
replica of a branch device, so the next recharge hands every gate about its
working voltage. It also holds x on a replica of the output device at about
1 uA, so the output stage holds VDRV there once the detector falls. The
detector decides only late in evaluate and holds through the recharge until VA
rises, because every recharge looks like the zero-current state.
