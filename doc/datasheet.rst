ARTFUL 600 mV reference
=======================

ARTFUL is a 600 mV reference hard macro for the 1.2 V core rail of an IHP
SG13G2 microcontroller. A Banba current-mode bandgap core sets a PTAT plus
CTAT current, and an output branch turns it into VREF across R3. The PMOS
mirror that feeds the core and the output is clocked: each device has a
semi-floating gate with an input capacitor, refreshed in a short recharge
phase from a buffer that copies the error amplifier's output onto every gate.
The output branch's input capacitance holds a 6-bit binary cap_cmim array
behind a bridge capacitor, so one step of the code moves the output current by
about 0.18%, and a successive-approximation search sets it at every enable so
that the output branch carries the core's current. VREF is held on C_hold
while the branch currents dip in the recharge.

Block diagram
-------------

::

            VDD
             |
     +-------+--------+---------+--------+
     |  split-gate PMOS mirror (A B O T P)|<--- VDRV ---+
     |  gates refreshed on RCK from a     |             |
     |  buffer that copies VDRV           |             |
     +---+---------+---------+-------+----+             |
         |A        |B        |O      |T,P               |
         v         v         v       v                  |
       +-----------------------+   +-----------------+  |
       | Banba core            |   | error amplifier |--+
       | VA: Q1 || R2a         |   | pair gated late |
       | VB: R1+Q2 || R2b      |-->| in evaluate,    |
       |                       |   | recharge buffer |
       | VO: R3, C_hold -> VREF|   +-----------------+
       | search string, tap    |          ^ start-up (late evaluate)
       +----------+------------+
                  | VO, tap
            +-----v------+      +---------------------+
            | StrongARM  |----->| vref_sar (search,   |--> CODE[5:0] to the array
            | comparator | CMP  | READY, LOAD)        |--> SEARCH, READY
            +------------+      +---------------------+

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V core rail and ground
   * - EN
     - in
     - High runs the reference. Low is power-down and resets the logic. EN
       must be low while VDD ramps up, because the logic has no power-on
       reset. With EN high from power-up the search can fail to end, leaving
       VREF uncalibrated and READY low.
   * - CLK
     - in
     - 1 MHz search clock at 50% duty, rising 450 ns before RCK's rise so
       that its fall lands in RCK's high phase. The comparator strobes on its
       rise. With CLK rising together with RCK the macro fails (VREF settles
       outside its window).
   * - RCK
     - in
     - 1 MHz recharge clock, high for the first 100 ns of each period
   * - LOAD, CODE_IN[5:0]
     - in
     - apply a stored code in place of the search
   * - VREF
     - out
     - 600 mV, source resistance R3 while tracking, for a gate of at most 1 pF
   * - READY
     - out
     - VREF calibrated, nine periods after the search
   * - CODE[5:0]
     - out
     - the code in use, for storage

Operation
---------

When EN rises the macro starts at code 32 in the normal configuration, and the
hold switch follows its normal pattern so that C_hold charges. The start-up
holds VDRV near its working level until the core has started, so the branches
carry about their working current from the first periods. After four CLK
periods the logic asserts SEARCH. Branch B then feeds the core string and
branch O feeds R3, and the comparator compares VO with a tap on the string
that sits half an LSB above R3, so the search rounds. Six decisions, one a
period, set the code. SEARCH then falls, branch B returns to VB, and READY
rises nine periods later. At the temperature ends the core's current in the
search configuration differs from normal use by 11 to 14%, and the loop needs
about seven periods to bring it back, which sets READY's wait.

In each period RCK's high phase refreshes every mirror gate from the recharge
buffer, which copies VDRV, while the input plates sit at VDD. In evaluate the
plates follow VDRV. Both drains of the amplifier's input pair sit on a diode,
so the pair has no systematic offset over the supply range, and its output
drives the integrating node only late in evaluate, after VA and VB have
recovered from the recharge dip. The start-up acts only then, and it lets the
core go once VA has risen to a level that tracks VBE1, taken from a replica
of Q1. The hold switch connects VO to C_hold (0.3 pF) from about 125 ns after
CLK's rise to RCK's rise, once the branch currents have recovered from the
recharge, so the reconnection leaves no step on VREF.

The comparator reads VO and the tap through small switches that open at the
strobe, so the StrongARM's kickback stays off both nodes, which recover only
through about 160 kOhm. A 0.2 pF capacitor on VO matches the amplifier's load
on the core string's top, so both inputs recover from the recharge at one
rate. In search, the amplifier's late window ends on a starved ramp as well as
on RCK's rise. The ramp is fastest at ff and -40 C, where it cuts the window to
about 330 ns and keeps the search loop, whose gain is highest there, from
ringing. At the other corners it runs past RCK's rise.

Results
-------

The figures below are from CI on a clean clone of commit 6cd86a3 on 2026-12-26
(``.ci/run``), with vref_npn, vref_array and vref_mirror extracted from their
layouts and every other block from its schematic. The tc bench takes
vref_mirror and vref_array from their schematics, with vref_npn extracted. The
macro meets its main function, the VREF window over the corners and the 40
mismatch samples, the box TC, the ripple, the wake time, the start-up and the
supply current at every corner. Still open are VREF at ss_cold, -40 C and 1.32
V, where the wake stops in the extracted npn pair with a timestep too small,
the wake at a 0.5 MHz clock, which does not settle, and the amplifier's random
offset (sigma 1.36 mV against 1 mV). The open rows and their reasons are on
the pending list, ``signoff/pending``, and the README holds the whole table of
that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold (1.08 V, -40 C)
     - ff_hot (1.32 V, 85 C)
   * - Mirror error after the search (%)
     - 2
     - 0.07
     - 0.64
     - 0.28
   * - VREF (mV)
     - 560 to 640
     - 605.7
     - 611.2
     - 601.1
   * - VREF over 40 mismatch samples (mV)
     - 560 to 640
     - 576.6 to 625.2
     - -
     - -
   * - Mirror error after the search, worst of 40 samples (%)
     - 2
     - 0.99
     - -
     - -
   * - Mirror error before calibration, code 32 held, worst of 40 samples (%)
     - -
     - 1.87
     - -
     - -
   * - Box TC, code held (ppm/C) (mirror and array from schematics)
     - 80
     - 17.7
     - 44.9
     - 52.6
   * - Comparator offset, sigma of 40 samples (mV)
     - 3
     - 1.35
     - 1.05
     - 1.90
   * - Ripple at 85 C (mV)
     - 3
     - 0.49
     - 0.54
     - 0.52
   * - Enable to VREF within 0.5% (us)
     - 20
     - 14.7
     - 16.7
     - 14.7
   * - Supply current (uA)
     - 20
     - 18.31
     - -
     - -
   * - Start-up from zero current (us)
     - 10
     - 5.39
     - 4.39
     - 5.39
   * - Start-up at -40 C with 3 mV of amplifier offset (us)
     - 10
     - 4.94
     - 4.94
     - 5.94
   * - Error at READY's rise (%)
     - 0.5
     - 0.001
     - 0.041
     - 0.0009
   * - Amplifier input difference while C_hold tracks (mV)
     - -0.5 to 0.5
     - -0.16
     - -0.35
     - 0.37
   * - VREF between 1.08 and 1.32 V, stretch (mV)
     - 2
     - not settled
     - no figure
     - not settled
   * - Loop phase margin, slowest mode (deg)
     - at least 45
     - 60.0
     - 45.3
     - 53.6
   * - Recharge copy, smallest of the gates
     - at least 0.9
     - 0.918
     - 0.911
     - 0.906
   * - Dead time between the phases (ns)
     - at least 5
     - 10.1
     - 11.6
     - 10.0

The mirror error before calibration is the steady-state error of branch O
against branch B with code 32 applied through LOAD and CODE_IN, over the last
full RCK period of a 30 us wake. Over 40 mismatch samples at tt it lies
between -0.15 and -1.87% (mean -0.92%, sigma 0.34%), and -1.01% without
mismatch. The search brings the worst of the CI run's 40 samples to 0.99%.
These figures come from ``signoff sim signoff/vref.toml wake --corner tt
--samples 40`` on a copy of commit 13691bd (the circuit of commit 6cd86a3,
with vref_npn, vref_array and vref_mirror extracted and every other block from
its schematic) whose wake bench holds LOAD high and CODE_IN at 32, outside
CI. Every one of those wakes kept code 32 and settled within
0.005% between its last two periods.

The mirror, array and start-up figures of the drawn cells are in the layout
section below, from the runs it names.

Curves
------

.. figure:: img/wake_tt.png

   Wake at tt from power-down with C_hold empty: EN rises at 2.3 us, the
   search runs from 6 to 13 us with VREF held at the value that the wait
   left, and READY rises nine periods after the search. From the wake bench
   of the sign-off run of commit 2ec92cd, before the faster output stage.

.. figure:: img/tc.png

   VREF against temperature with the code found by the search at 27 C held,
   from the tc bench of the sign-off run of commit 2ec92cd at ss_cold and
   ff_hot, before the faster output stage. At tt the run held at -40 C
   stopped in the extracted npn pair, so the bench gave no figure.

The plots are written by ``doc/plots.py`` from the run folders of that run, and
have not been made again from the CI run of commit 6cd86a3.

Layout
------

Three cells are drawn: the diode pair (vref_npn), the output branch's
capacitor array (vref_array) and the split-gate mirror (vref_mirror). Each is
a short Magic script under ``layout/`` that places the kit's devices and wires
them, and ``make layouts`` builds their GDS in ``build/gds/``. Every other
cell is still simulated from its schematic. Each drawn cell has a
configuration of its own in ``signoff/`` that runs DRC (the kit's KLayout
deck), LVS and extraction, one row on the cell alone and its planted layout
faults. Every row of the macro's configuration simulates the three extracted
netlists, except the box TC. The tc bench takes vref_mirror and vref_array
from their schematics, with vref_npn extracted.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Devices matched
     - Wiring (fF)
     - Row on the cell alone
   * - vref_npn
     - 35.70 x 38.16
     - 36 npn13G2
     - 48.9
     - VBE ratio of Q1 against Q2, 0.995 to 1.005
   * - vref_array
     - 47.3 x 45.8
     - 120
     - 250.2
     - step from code 31 to 32 against the mean step, within 0.25 LSB
   * - vref_mirror
     - 171.6 x 35.0
     - 33 (units merged)
     - 444.9
     - branch A against B, within 0.35%

The sizes, device counts and wiring capacitances are from ``signoff run
signoff/CELL.toml`` on each cell's extracted layout.

Diode pair
~~~~~~~~~~

.. figure:: img/vref_npn.png
   :width: 320

   vref_npn: Q1's four units in the centre of the 6 x 6 array, Q2's 32 around.

The 36 kit npn13G2 cells sit at a pitch of 5.8 by 6.21 um, where the
substrate rings of neighbours fall on each other, so every N+ area lies within
2.82 um of a tie. Each unit is wired the same way, Q1 and Q2 see the same
metal, and the collector and base of each column reach a Metal3 line that is
cut only where Q1 has its own segment. The extracted wiring (about 42 fF on QB)
moves the box TC at tt from 27 to 36 ppm/C, as the design note on the diode
pair layout records.

Capacitor array
~~~~~~~~~~~~~~~

.. figure:: img/vref_array.png
   :width: 320

   vref_array: the 8 x 8 unit core in its dummy ring, the bridge and idle
   capacitors to the right and the plate drivers below.

The 63 unit capacitors (1.6 um, drawn layer by layer because Magic's
generator stops at 2 um) fill an 8 x 8 core at a pitch of 3.6 um. Bit 5 takes
a checkerboard and bits 1 to 4 take point-symmetric pairs, so every bit's
centroid is the array's centre, and bit 0 and the free site share a corner
pair. A ring of 36 dummies with both plates on VDD surrounds the core. The
VDRV bus runs above the drivers' PMOS row, away from the tracks that fall at
the start of evaluate: next to them it picked up 0.87 fF, and the kick it
took with each set bit shrank the step at the major carry from 0.237% to
0.197%.

Split-gate mirror
~~~~~~~~~~~~~~~~~

.. figure:: img/vref_mirror.png

   vref_mirror: the branch units along the bottom with P and the small PMOS
   switches to their right, the Metal3 channel above them, the gate
   capacitors on the left and the NMOS switches on the right.

Branches A, B and O are four 5u/5u units each and T is one, in a single row
in the order D A B O O B A T A B O O B A D. Every branch has its centroid on
T, and a dummy tied to VDD closes each end. LVS merges the units back into the
schematic's 20u devices. Metal3 tracks over the row carry VDD and the four
drains, and P stands beside the row. A channel of Metal3 tracks above the row
carries the four gates, BUS, the four plates and VDRV, and every terminal
drops to its track on Metal2. The recharge switches and plate drivers are
grouped by the gate they serve, the PMOS in the nwell beside the units and the
NMOS above the channel. The gate capacitors sit in a row above the channel,
with the top plate on the gate as in the schematic.

The order of the gate tracks matters. A gate's wiring capacitance to a static
net lowers its k, while capacitance to another gate does not, because all the
gates move together in evaluate. A and B each run between a VDD shield and a
gate, so they see the same load. O runs between two VDD shields, one of them
farther off, which brings its load near the 3 fF above B's that its fixed
capacitor assumes. VDRV runs behind a VDD shield of its own and leaves each
plate driver on Metal4, because it floats in the recharge while the plates
swing to VDD. With the tracks of A and T exchanged, so that A loses its
shield and carries about 16 fF less, A's current rises by 0.87% against B's
at tt (a planted fault that the match row catches).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC (kit KLayout deck) and LVS
     - clean, 33 devices and 15 ports match
   * - Extracted wiring capacitance
     - 444.9 fF
   * - Wiring load of gates A, B, O and T to static nets
     - 49.7, 49.6, 52.1 and 13.8 fF
   * - Wiring load of gates A, B, O and T to the plates
     - 2.8, 3.0, 1.8 and 1.4 fF
   * - Branch A against B with equal gates and drains after a recharge, limit +-0.35%
     - -0.098% at tt, -0.149% at ss_cold, -0.071% at ff_hot

The figures are from ``signoff run signoff/vref_mirror.toml`` on the extracted
layout of commit 1c607e4, and the gate loads are summed from its netlist.

With the drawn mirror in place of its schematic, and every other block still
a schematic, the mirror and wake benches stay close to the schematic's figures.
The schematic column below is the same bench on the mirror's schematic without
its former estimated wire loads. The runs are ``signoff sim signoff/vref.toml
mirror`` and ``wake`` at tt on commit 1c607e4 (``--samples 0``, the wake at
27 C and 1.2 V only).

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn mirror
     - Schematic
   * - Smallest recharge copy (copy_min)
     - 0.921
     - 0.926
   * - VDRV change across a recharge (mV)
     - -0.42
     - -0.79
   * - VREF after the wake (mV)
     - 601.15
     - 602.27
   * - Code found by the search
     - 30
     - 29
   * - Mirror error after the search (%)
     - 0.39
     - 0.13
   * - Settling time (us)
     - 14.7
     - 14.7

The same bench at ss_cold gives a copy of 0.904 and a VDRV change of
+0.39 mV, and at ff_hot 0.911 and -1.18 mV, which misses the 1 mV limit. At
RCK's rise the edges of the plates and of EVL still kick VDRV by
+11 and -7 mV at tt within the dead time before REC, through a few fF of
wiring and device capacitance. During the recharge VDRV stays within 1.7 mV of
its level, and it ends 0.2 mV below it. The array bench at tt on the same
commit gives an LSB of 0.226% and mirror errors of -7.25% and +7.32% at codes
0 and 63.
