Corner crossings
================

Each block's shortest bench is run once, outside CI, at five corners that cross the five corners of
the configuration: fast NMOS with slow PMOS at 1.62 V and either end of the temperature range, the
fast corner at the low supply and 125 C, and the passives at the opposite extreme to the
transistors. The corners are defined in ``signoff/crossings/crossings.toml``, which includes the
project's configuration, and ``make crossings`` runs the bias and sense_iv benches there
(``CROSSING_BENCHES`` adds others).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - fs_cold_1v62
     - fs
     - 1.62 V
     - -40 C
     - typical
   * - fs_hot_1v62
     - fs
     - 1.62 V
     - 125 C
     - typical
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 125 C
     - high

Bias and sense amplifier
------------------------

``make crossings`` on the schematic of commit 49be2ff, which has the same circuit as this release.
Every row that the two benches carry is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fs_cold_1v62
     - fs_hot_1v62
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - bias start-up, ns
     - 200
     - 24.9
     - 32.1
     - 27.1
     - 27.8
     - 23.6
   * - bias loop gain
     - 0.9
     - 0.59
     - 0.55
     - 0.57
     - 0.59
     - 0.60
   * - pole ratio
     - 0.5 to 2
     - 1.18
     - 1.45
     - 1.09
     - 0.95
     - 1.10
   * - static threshold, mV
     -
     - 172
     - 189
     - 196
     - 177
     - 209
   * - M1 margin at the trip, mV
     - 100 (plan)
     - 249
     - 482
     - 387
     - 117
     - 652

The pole ratio comes closest to its upper limit at fs 1.62 V, 125 C (1.45), where the slow pfet
mirror meets the lower conductance of the compare stack at the low supply. M1's margin is smallest
at ss with low resistors and capacitors (117 mV), which the passives barely move from the 115 mV of
ss_cold.

Search and mismatch
-------------------

The search fails at fs_hot_1v62, where heavy matched lines are read as misses as at fs_hot. It has
not been run at the other crossings, and the sense_mc bench has not been run at any. Both are listed
in ``signoff/pending``.
