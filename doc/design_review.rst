Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand
from the requirement and the plan. A second review of the plan added two cases (S1 and S2). The table
keeps each finding, its severity, the fix, and the test or run that covers it. "Not run yet" marks a
covering run that does not exist in this release; such a run is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A direct level shifter into M1 leaves M1 in triode at 1.62 V (pfet threshold near 1.1 V cold).
     - serious
     - LS is coupled into M1's gate through a MIM capacitor and the gate is reset to VGREF while MLRST
       is high, so M1's overdrive is the bias's. M4 sits in its own n-well.
     - sense_iv prints ``m1_margin_mv`` (drain-source voltage over saturation voltage at the sensor
       trip) at every corner: 352 mV at tt, 115 mV at ss_cold, but only 2 mV at sf_cold, where M1
       reaches the edge of saturation at the threshold (listed in signoff/pending); sense_poles at
       sf_cold and ss_cold.
   * - R2
     - Nothing ties M1 to the bias, so the pole ratio drifts from 0.47 to 2.2 over corners.
     - serious
     - M1 is the bias unit (0.5/1) and VGREF is the gate of a replica at the bias's current density,
       so gm1 follows gm(MB1) = 1/R_rep with R_rep four compare stacks in series.
     - sense_poles at every corner: 0.69 (sf_cold) to 1.19 (fs_hot), 0.99 at tt.
   * - R3
     - A half-latch tripping on LS puts the ML-referred threshold outside the window at ss_cold and
       ff_hot.
     - serious
     - The sensor compares a copy of the mirror current with ITH, 1.5 units of M1 biased at VGREF.
     - sense_iv prints ``threshold_mv`` at every corner: 168 mV (ss_cold) to 222 mV (ff_hot), 191 mV at
       tt; function rows.
   * - R4
     - Releasing MLRST while the search lines rise lifts every ML above the threshold.
     - serious
     - Data device on the ML side of each stack; MLRST is released only after the dummy far-end search
       line is detected high; MLs are reset at the strobe, before the search lines fall.
     - search bench with fully cared keys (function_tt; function at the other corners).
   * - R5
     - The mirror starts each search from cut-off and slews too slowly.
     - serious
     - IFEED is about half of M1's rest current, so about 1.2 uA stands in each M2 at tt.
     - function_tt, search_time.
   * - R6
     - An open-loop inverter strobe cannot serve both ss_cold and ff_hot.
     - serious
     - STRB follows ARM through two current-starved stages biased by VBSN from the beta multiplier.
     - search_time and function at every corner. Not closed: the strobe does not track the heavy
       line well enough (heavy lines missed at fs_hot, search time 7.15 ns at ss_cold); listed in
       signoff/pending.
   * - R7
     - An excitation sized for an average line leaves the heavy line below the threshold at the strobe.
     - serious
     - M7 gives about 115 mV on a 60 fF line at tt; heavy and light lines are in the pattern.
     - search pattern (fully cared match on a heavy word, all-X word, fully masked key); sense_mc.
   * - R8
     - Write ratios sized at the wrong skew corner.
     - serious
     - The cell is sized at fs (slow NMOS access against fast PMOS pull-up).
     - search bench at fs_hot: the written light words 14 and 15 read back correctly there; the
       heavy matched lines, preset or written, read as misses, a sensing fault that hides whether
       words 0 and 12 were written. The corner crossings outside CI are not run yet.
   * - R9
     - The whole-macro runs and mismatch runs do not fit the CI time.
     - serious
     - A short pattern (4 writes, the other words preset), benches shared by rows, and numeric
       latch presets (a braced level in each ``.ic`` entry made ngspice take minutes to read the
       macro).
     - CI wall time and search run time in ``doc/runtime.rst``.
   * - R10
     - Sensing energy undercounted.
     - moderate
     - k = 2, control-line drivers on VDDA and counted in the energy bench.
     - sensing_energy.
   * - R11
     - The first search after power-on reads sensors that were never precharged.
     - moderate
     - PRE is high whenever ARM is low, so every search starts from a precharged sensor.
     - wake bench from an all-zero state, first search after release checked.
   * - R12
     - PD asserted during a write can store X silently.
     - moderate
     - PD blocks WE and SE from the next CLK rise; a word-line pulse in flight completes.
     - wake bench (PD rises 1 ns into a write; the word is searched after release).
   * - R13
     - Transparent input latches reopen before the ss_cold strobe at 40 % duty.
     - moderate
     - Edge-triggered input registers.
     - a search at 40 % duty (not run yet).
   * - R14
     - The equidistant-pole condition was written wrongly.
     - minor
     - G_n = G_miss1/2 + G_leak.
     - sense_poles.
   * - R15
     - Minimum-area devices give 55 mV of threshold sigma.
     - moderate
     - No minimum-area device in M1, the sensor, the replicas or the compare stacks.
     - sense_separation.
   * - S1
     - A nearly all-X word missed by one bit gets about 180 mV of excitation, trips the sensor during
       excitation and is captured as a match.
     - serious
     - PRE holds the sensor until 0.5 ns after the excitation ends (one starved stage), so the light
       miss has decayed below the threshold before the sensor is released.
     - search pattern word 15 (one cared bit) missed by one bit in search 0.
   * - S2
     - A separation measured after the comparison reads near VDDA in every run, so it passes at any
       margin.
     - serious
     - The separation is measured at the mirror gate D1 (the M2/M3 gate), the last analog node before
       the comparison with ITH, for the matched row and every miss row at the strobe instant.
     - sense_mc ``separation_mv``.
