Operating point of the whole macro
==================================

Failure
-------

The operating point of the whole macro came out as NaN, so no transient could
start from it.

Cause
-----

The macro has a zero-current state shared by the Banba core, the amplifier's
tail leg and the loop, the gates of the split-gate mirror float between
recharges, and the co-simulated logic has no defined state before its first
clock. There is no single DC solution for ngspice to find.

Fix
---

Every bench starts with uic from all nodes at 0 V and ramps the supply over
0.2 us with EN low, so the circuit comes up as it does on silicon, and the
logic is reset by CLK edges with EN low before EN rises. The tc bench, which
must restart from a settled state at each temperature, records that state with
wrnodev and starts the next run from it.

The comp bench, which drives the core from ideal branch currents, still began
with an operating point, and at ss_cold 39 of its 40 mismatch runs stopped
there with "timestep too small" (``signoff sim signoff/vref.toml comp
--corner ss_cold``, schematic). It now also starts with uic and a 50 ns
supply ramp, and gives a sigma of 2.48 mV at ss_cold on the same bench.
