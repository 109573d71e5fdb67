Recharge does not copy VDRV onto the gates
==========================================

Failure
-------

The loop is slow for large steps. In the wake bench at tt (schematic) the core carries
2.8 uA 1.7 us after EN and reaches its working 4.2 uA only 7 us later, so the
search starts while the current still rises. After the search VREF dips by
about 6 mV and takes some six periods to return, and several amplifier
changes tried for the standing input difference left VREF still moving when
READY rose.

Cause
-----

The plan has each recharge tie every gate to VDRV, so that VDRV is copied
onto the gates. A transient of the loop bench deck at tt on the schematic, code 32, with
the gates, VDRV and x saved (12 us, steady state from about 9 us) shows that this
does not happen. At the end of evaluate VDRV is 0.821 V and the gates 0.703 V.
When RCK rises the plates go to VDD and lift the gates to 0.762 V, the switches
close, and VDRV falls to the gates (0.755 V) instead of the gates rising to
VDRV. The gates hold about 3 pF, VDRV alone a few tens of fF, and x follows
VDRV through the Miller capacitor because the amplifier's tails are cut, so
the output stage does not hold VDRV during the recharge. Each recharge moves
the gates by only a few percent of the difference, and they become a second
integrator in the loop beside the Miller capacitor.

What was tried
--------------

Opening the Miller capacitor from x during the recharge (a switch on REC),
so that x and the output stage's current hold while leg P, whose gate is
tied to VDRV during the recharge, works as a diode, makes the start much
faster: the core is at 5.6 uA 1.7 us after EN instead of 2.8 uA. The loop
then settles with VB 6 mV above VA and VREF at 644 mV, drifting down by
about 1 mV a period until the end of the run, and the hold_offset figure
becomes -13.4 mV (wake bench at tt, schematic). The loop's gain and compensation would
have to be set again around the stiffer VDRV, which was not done.

With the symmetric amplifier load of the standing-input-difference note as
well, the core current settles within 5 us of EN and the hold_offset figure
is -5.48 mV at 27 C and -5.30 mV at 85 C. VREF, however, falls from 655 to
600 mV over the eleven periods after the search and is still moving at the
end of the run (READY's error 3.7%). Branch O is outside the loop, and its
gate still gains only about a fifth of its error at each recharge, because
leg P as a diode holds the 3 pF of gates to about 100 ns, the length of the
recharge.

Status
------

The macro keeps the first loop. The slow mode stays, and the rows that it
costs (wake_time, startup and ready_error at the corners, and the loop bench's
missing figure at ss_cold) are on the pending list. A VDRV that is held during the recharge, with the loop
compensated around it, is the next step.
