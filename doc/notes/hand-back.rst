VREF after the hand-back, and the reconnection step
===================================================

Failure
-------

With the recharge buffer, the offset-free amplifier, the bridged array and
the new start-up together, VREF settles within 20 us at tt, ss_cold and
ff_hot, but READY rises while VREF is still 2.4% high at tt, 8.8% at ss_cold
and 4.1% low at ff_hot (project row ready_error, at most 0.5%). The ripple at
85 C is 3.70 mV at tt against 3 mV. Both figures are from ``signoff sim
signoff/vref.toml wake --corner tt,ss_cold,ff_hot --samples 0`` at commit
50bf2d6, schematic.

Cause
-----

VREF is held on C_hold through the search, at the value that the wait left.
The start-up releases the core above its working current: at tt branch B
carries 14.0 uA in the second period after EN, 7.0 in the third and 4.1 in
the fourth, and the hold switch opens with SEARCH 3.75 us after EN, so VREF
holds 1034 mV through the search (981 mV at ss_cold). After the hand-back the
hold switch conducts for 45% of each period into C_hold and the 1 pF load
(R3 times that is 0.38 us at tt), so each period keeps about 0.35 to 0.4 of
the error, and four periods are not enough. At ss_cold the search current is
also 3.73 uA against 3.17 uA in normal use, because the string is sized at
27 C (the mechanism of R8), and the loop needs about ten periods to move the
core by those 15%.

The ripple is a reconnection step. Every recharge drops the branch currents
to about half, and they are still 1.6% below their end-of-period value when
the hold switch closes on CLK's rise. VREF then steps 3.6 mV down within a
few ns and creeps back up while VO recovers. The plates return their charge
into VDRV at every evaluate start, and the output stage's 1 uA takes a few
hundred ns to bring VDRV back.

Attempts
--------

* A longer wait (WAIT_COUNT 6 instead of 4), so that C_hold is precharged
  near its final value before the search: READY's error at tt fell to 0.93%,
  but it was 7.64% at ss_cold and 4.55% at ff_hot, settling at ss_cold took
  21.7 us instead of 19.7 us, and the ss_cold run at 85 C stopped with a
  timestep too small in Q2 7.1 us into the run. The wait was set back to 4.

Status
------

ready_error and ripple stay on the pending list with these figures. The next
steps are a start-up that releases the core at its working current (no
overshoot to 14 uA), a string whose search current tracks normal use over
temperature, and an output stage that returns the plate charge within the
first 100 ns of evaluate.
