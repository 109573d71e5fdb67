Crossings of the ranges
=======================

The sign-off corners pair slow transistors with the low supply and cold, and
fast ones with the high supply and hot. The crossings put each block's
shortest bench at the other pairings, with the passives' corners both with
and against the transistors':

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, npn
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs

They live in ``runs/crossings.toml`` and run with ``make crossings``, outside
CI. The figures below are from one pass on 2026-12-26 on the tree of the
merge that brought in the three drawn cells (commit 2ec92cd), with vref_npn,
vref_array and vref_mirror extracted and every other block from its
schematic. The machine was shared with a whole sign-off run, so the
ngspice time-outs below are of that loaded machine.

Phase generator
---------------

The dead time between the recharge and evaluate phases holds its 5 ns at
every crossing (``make crossings``, bench phase).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Dead time (ns)
     - Largest dead time (ns)
   * - ss_cold_high
     - 7.59
     - 7.64
   * - ff_hot_low
     - 12.45
     - 12.55
   * - ff_hot_wcs
     - 9.99
     - 10.07
   * - ss_cold_bcs
     - 11.60
     - 11.65

Start-up
--------

No crossing gave a figure. At every crossing ngspice had not finished the
six transients of the start-up bench after signoff's 30 minutes, and at
ss_cold_high it had finished four of them (the evaluate, recharge, search and
slow-ramp cases). The bench has run longer since the drawn cells are
extracted. The extracted pair also keeps the kit's default self-heating
node in each of its 36 npn13G2 units, which the schematic turns off
(``selft=0``), and which of the two costs the time has not been measured.
The start-up row is on the pending list with this time.

Mirror
------

The recharge copy holds 0.9 only at ss_cold_high (``make crossings``,
bench mirror). It is lowest at ss_cold_bcs, where gate A copies 0.879 and
gate T 0.902. The cause has not been run down yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - copy_min (at least 0.9)
     - VDRV across a recharge (mV, within 1)
   * - ss_cold_high
     - 0.939
     - -0.33
   * - ff_hot_low
     - 0.894
     - -0.82
   * - ff_hot_wcs
     - 0.898
     - -1.47
   * - ss_cold_bcs
     - 0.879
     - +0.45

Three copies miss 0.9 by 0.002 to 0.021, and ff_hot_wcs misses the VDRV
limit as the sign-off corner ff_hot does. Both stay on the pending list.

Comparator
----------

Five mismatch samples at each crossing, with the real VO and tap networks
(``signoff sim runs/crossings.toml comp --samples 5``). The offset's sigma
stays within the 3 mV limit and near the 1 mV aim, which ff_hot_wcs just
passes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset, sigma of 5 (mV)
     - Offset range (mV)
     - Common mode at the strobe (mV)
   * - ss_cold_high
     - 0.69
     - -0.44 to 1.18
     - 683 to 686
   * - ff_hot_low
     - 0.88
     - -0.67 to 1.53
     - 576 to 580
   * - ff_hot_wcs
     - 1.01
     - -0.65 to 1.87
     - 694 to 698
   * - ss_cold_bcs
     - 0.70
     - -0.96 to 0.54
     - 566 to 569

Capacitor array
---------------

The array bench was started at the four crossings and stopped before it
ended, so that the whole sign-off run of the same tree could finish within
the session. It gave no figure, and the crossings stay on the pending list
until it has run.
