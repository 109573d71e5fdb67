ARTFUL 600 mV reference
=======================

ARTFUL is a 600 mV reference hard macro for the 1.2 V core rail of an IHP
SG13G2 microcontroller. A Banba current-mode bandgap core sets a PTAT plus
CTAT current, and an output branch turns it into VREF across R3. The PMOS
mirror that feeds the core and the output is clocked: each device has a
semi-floating gate with an input capacitor, refreshed from the error
amplifier's output in a short recharge phase. The output branch's input
capacitance is a 6-bit binary cap_cmim array, and a successive-approximation
search sets it at every enable so that the output branch carries the core's
current. VREF is held on C_hold while the branch currents dip in the recharge.

Block diagram
-------------

::

            VDD
             |
     +-------+--------+---------+--------+
     |  split-gate PMOS mirror (A B O T P)|<--- VDRV ---+
     |  gates refreshed from VDRV on RCK  |             |
     +---+---------+---------+-------+----+             |
         |A        |B        |O      |T,P               |
         v         v         v       v                  |
       +-----------------------+   +-----------------+  |
       | Banba core            |   | error amplifier |--+
       | VA: Q1 || R2a         |   | pair gated late |
       | VB: R1+Q2 || R2b      |-->| in evaluate     |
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
     - high runs the reference; low is power-down and resets the logic
   * - CLK
     - in
     - 1 MHz search clock; the comparator strobes on its rise
   * - RCK
     - in
     - 1 MHz recharge clock, high for the first 100 ns of each period
   * - LOAD, CODE_IN[5:0]
     - in
     - apply a stored code in place of the search
   * - VREF
     - out
     - 600 mV, source resistance R3 while tracking, for a gate of about 1 pF
   * - READY
     - out
     - VREF calibrated, four periods after the search
   * - CODE[5:0]
     - out
     - the code in use, for storage

Operation
---------

When EN rises the macro starts at code 32 in the normal configuration, and the
hold switch follows its normal pattern so that C_hold charges. After four CLK
periods the logic asserts SEARCH. Branch B then feeds the core string and
branch O feeds R3, and the comparator compares VO with a tap on the string
that sits half an LSB above R3, so the search rounds. Six decisions, one a
period, set the code. SEARCH then falls, branch B returns to VB, and READY
rises four periods later.

In each period RCK's high phase refreshes every mirror gate from VDRV while the
input plates sit at VDD. In evaluate the plates follow VDRV. The amplifier's
input pair runs only late in evaluate, after VA and VB have recovered from
the recharge dip, and the start-up may act only then.
