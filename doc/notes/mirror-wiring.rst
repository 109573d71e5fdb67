Wiring loads of the drawn mirror
================================

Failure
-------

The first drawn mirror (vref_mirror, commit f606916) passed DRC and LVS but
moved two figures. Branch A carried 0.54% less current than branch B at tt
with equal gates and drains, against 0 on the schematic (``signoff sim
signoff/vref_mirror.toml match --corner tt``). In the mirror bench at tt, on
commit ea6597b with the same VDRV wiring, VDRV rose by 63 mV at RCK's rise and
was still 53 mV above its final level when REC rose, so the bench read the
loop as unsettled and gave no figure (``signoff sim signoff/vref.toml mirror
--corner tt``). Both runs used the extracted layout.

Cause
-----

Every gate's k includes its wiring capacitance. Capacitance to a static net
lowers k, capacitance to another gate does not, because all the gates move
together in evaluate. In the first channel gate A ran beside the drain track
of T and gate B between two gates, so A carried about 5 fF more static load,
and a few fF is a few tenths of a percent of current.

VDRV floats while the output stage is opened from it in the recharge. Its
track ran beside plate T's, and its Metal2 drops ran beside the plates' drops
at every driver, about 25 fF in all. The plates swing from VDRV to VDD at
RCK's rise and pulled VDRV up with them.

Fix
---

The channel now gives A and B one VDD shield and one gate each, and O two
shields, the upper one farther off, so that O's load sits near the 3 fF above
B's that its fixed capacitor assumes. VDRV has a shield of its own, and it
leaves each driver on Metal4 half a pitch aside. The plates' coupling to VDRV
fell to about 4 fF. On commit 1c607e4 the match row gives -0.098% at tt and
-0.149% at ss_cold, and the mirror bench at tt gives a copy of 0.921 and a
VDRV change of -0.42 mV. A planted fault that exchanges the tracks of A and T
(``tests/faults/mirror_gate_a_unshielded.patch``) moves the match row to
+0.87% at tt, which the row catches.
