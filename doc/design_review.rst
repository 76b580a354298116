Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand
from the requirement and the plan. A second review of the plan added two cases (S1 and S2). Release
0.1 was then reviewed from its netlists and from two search runs that saved the inner nodes, and the
revised plan by a reviewer who worked cases by arithmetic (R16 to R24). The release-0.2 work and its
revised plan were reviewed once more (R25 to R32), and main's netlists and documents once more (R33,
R34). The table keeps each finding, its severity, the fix, and the test or run that covers it. "Not
run yet" marks a covering run that does not exist in this release; such a run is listed in
signoff/pending. The fixes of R25 to R32 are the plan's. The strobed sense column that carries them
was built and measured in the release-0.2 work but is not on main
(doc/notes/sense-column-strobed-attempt.md).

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
     - a search at 40 % duty (``make duty40``), run once at ss_cold outside CI: 0 wrong flags,
       search time 7.061 ns (7.076 ns at 50 % duty with the same deck).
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
   * - R16
     - The threshold sensor trips 1.1 ns (tt) to 1.5 ns (fs_hot) after the heavy line crosses its
       static threshold, so the sensor and not the line sets the search time. No copy ratio alone
       fixes it, because the charge into the sensor node grows only as the line's exponential.
     - serious
     - Sensor delay budgeted at 0.6 ns (tt) and 1.0 ns (ss_cold), from input gain, a higher start
       level and a shorter tau (release 0.2).
     - not run yet: a sensor-delay figure from sense_iv at every corner; search_time.
   * - R17
     - The open-loop starved strobe comes before the heavy lines' sensors at fs_hot and about 3 ns
       late at ss_cold. A load margin on a replica line cannot cover the sensor's offset (sigma near
       18 % of the threshold).
     - serious
     - A replica word with a raised replica threshold times STRB, and the sensor devices are sized
       for an offset of at most 5 % (release 0.2).
     - not run yet: sense_mc time from the heavy SOUT to STRB per sample; the worst such time in the
       search bench.
   * - R18
     - SAEN never reaches the amplifiers, so VDDA draws about 250 uA in every phase (16.8 fJ/bit).
     - serious
     - Branches enabled at the CLK rise, G held at VGREF while LS and D1 settle, everything off from
       the reset after STRB (release 0.2).
     - sensing_energy (missed, in signoff/pending); the energy bench by group is not built yet.
   * - R19
     - MLRST re-asserts 0.07 ns after STRB, so capture relies on the sensor's own delay.
     - moderate
     - Resets follow STRB through a delay longer than the output latches' hold time at ff_hot
       (release 0.2).
     - not run yet: the shortest STRB-to-SOUT time printed by the search bench.
   * - R20
     - With a 0.5 ns step bound the search bench read MATCH14 wrong in search 7 at tt, a flag that a
       50 ps bound reads right. A global 50 ps bound costs 2.5 times the run time.
     - moderate
     - The search deck keeps the 0.5 ns bound and tightens the truncation-error tolerance to
       trtol = 2, the loosest setting whose flags and times stay put when it is halved.
     - halving runs of the search bench at tt and ss_cold, recorded in ``doc/runtime.rst``;
       function_tt.
   * - R21
     - Registers and the pulse generator keep switching in power-down (57 uA at tt, 185 uA at ff_hot).
     - moderate
     - PD gates the internal clock (release 0.2).
     - pd_leakage at ff_hot with the clock running (reported, the row is a stretch row).
   * - R22
     - M1 has 2 mV of saturation margin at the sensor trip at sf_cold.
     - serious
     - M2 and M3 at lower overdrive, or a lower trip current, for 100 mV at every corner (release 0.2).
     - sense_iv ``m1_margin_mv`` at every corner (listed in signoff/pending).
   * - R23
     - With the plan's own caps CI would need about 290 CPU-minutes, past the landing limit on a
       2-core machine.
     - serious
     - The model compares against a short search-path deck, the wake bench is shortened, and CI is
       budgeted at 180 CPU-minutes.
     - CI wall and CPU time in ``doc/runtime.rst`` at every landing.
   * - R24
     - In power-down the seventeen G nodes and the ITH gates load VGREF with about 640 fF, which was
       estimated to settle in 140 to 190 ns at ss_cold. The release-0.1 bias bench settles it within
       1 % in 51 ns at tt and 31 ns at ss_cold.
     - minor
     - Keep VGREF's settling in view as loads are added.
     - not run yet: VGREF's settling time printed by the wake bench.
   * - R25
     - The threshold is a current comparison on the mirror node D1. Held to 5 % there, the copy
       devices need 3 to 6 um2 each, and their gates put D1's pole near twice the line's tau.
     - serious
     - No matched device loads D1. The sixteen real sensors are strobed half-latches comparing LS
       with a local reference, and only the replica amplifier's sensor runs continuously.
     - not run on main: the strobed column was built and measured on a branch and is not merged
       (``doc/notes/sense-column-strobed-attempt.md``); sense_mc's separation and errors.
   * - R26
     - The first gated amplifier swung its mirror supply, its LS hold and three enable nodes at full
       rail in every search and cost about as much as the standing current it removed.
     - serious
     - One series device per branch at its low-swing end, driven by the column's SAEN and SAENB lines,
       with no inverter inside an amplifier.
     - search_power (met on main); the energy bench by group is not on main.
   * - R27
     - The first drawn column is a netlist-driven placer with one long row per amplifier; its inner
       nodes carry 31.6 to 35.9 fF of wire and the heavy trip is four to five times the schematic's.
     - serious
     - The amplifier is drawn once by hand and placed by abutment (release 0.2, not built yet).
     - heavy_trip in ``signoff/sa_array.toml`` (listed in signoff/pending).
   * - R28
     - An nfet pair on LS with a pfet mirror load has no saturated operating point at 1.62 V, -40 C.
     - serious
     - The pair discharges nodes precharged high, and pfets serve only as precharge and
       cross-coupled loads; the replica's continuous sensor has pfet current-source loads.
     - not run on main (the strobed column's note gives the pair's drain margin at five corners).
   * - R29
     - With the threshold on LS, the followers' and the pair's mismatch add up to about 16 % of the
       threshold.
     - serious
     - The strobed sensors are held against the separation at STRB, not against a crossing time.
     - sense_mc's separation and errors at both temperatures (listed in signoff/pending); the
       30 mismatch samples of sense_iv were run on the strobed column only.
   * - R30
     - About 10 uA an amplifier cannot fund the loop, the follower and a continuous sensor.
     - serious
     - Only the replica's sensor is continuous.
     - sensing_energy (listed in signoff/pending).
   * - R31
     - Each full-swing control line along the column costs 0.1 to 0.15 pJ a search with its gates
       and wire.
     - serious
     - PRE is removed: the strobed sensors precharge while STRB is low. The column lines are MLRST,
       EXCB, SAEN, SAENB and STRB.
     - not run on main.
   * - R32
     - Sixteen sensors firing at once kick a shared reference line by 60 to 85 mV.
     - serious
     - Each amplifier makes its own reference REF with a local follower from the shared VTH line,
       so the sensors' kick stays on local nodes.
     - not run on main; on the strobed column the search deck printed a 28 mV move at tt.
   * - R33
     - ngspice reads a supply past a line's 99th node as the parameter vdd, so the cell array had
       no supply in any deck.
     - moderate
     - Supplies first on every long node list.
     - array_latch at every corner; tests/test_port_order.py.
   * - R34
     - Documents gave the drawn column, mismatch and a crossing as not built or not run where they
       fail, and named neither the bias code nor how to read MATCH.
     - minor
     - The README, pending and notes say what fails, the code and when to read MATCH.
     - documents only; no run of the project's.
