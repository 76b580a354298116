Run times
=========

Every whole-macro run simulates about 7,700 transistors with the kit's continuous models, which take
about 0.8 MB and 10 us of evaluation each per Newton iteration. A whole-macro run therefore holds about
6 GB, and ``make check`` runs signoff with three jobs at a time (``SIGNOFF_JOBS``) so that three such
runs fit the 24 GB machines.

The whole-macro decks select KLU (``.option klu``), which cut the search run at tt from 14 min 4 s to
6 min 17 s alone on the machine, with the same figures (one wrong flag, 4.356 ns).

Latch presets are written as plain numbers. With ``{vdd}`` in each of the array's 256 ``.ic`` lines,
ngspice spent over nine minutes expanding the deck before the transient started; with numbers it
takes about 40 s.

Step control of the search bench
--------------------------------

The search deck bounds the step at 0.5 ns and sets ngspice's truncation-error tolerance to
trtol = 2. With the default trtol of 7 it read one flag wrong at tt (doc/notes/search-word14-miss.md
lists every step control tried). The setting was chosen by a halving check: the same deck with trtol
halved must read the same flags and give a search time within 20 ps. Each run below is
``signoff sim signoff/wolmatchline.toml search --corner CORNER`` with only the deck's step control
changed, three or four runs at a time on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - trtol
     - Wrong flags
     - t_search
     - CPU time (user)
     - Wall time
   * - tt
     - 2
     - 0
     - 4.264 ns
     - 12 min 25 s
     - 12 min 49 s
   * - tt
     - 1
     - 0
     - 4.263 ns
     - 15 min 8 s
     - 15 min 19 s
   * - ss_cold
     - 2
     - 0
     - 7.076 ns
     - 14 min 0 s
     - 14 min 37 s
   * - ss_cold
     - 1
     - 0
     - 7.059 ns
     - 17 min 47 s
     - 18 min 23 s

Halving trtol moves the search time by 1 ps at tt and 17 ps at ss_cold, and no flag. The check is
run once per release, outside CI. The wake, energy and power decks keep the default trtol; their
halving check is not run yet.

Whole-macro benches in CI
-------------------------

Wall time of each run in the CI run of this release, three signoff jobs at a time on the 8-core
machine. Each run holds about 6 GB. The release-0.1 search deck (default trtol) took 5 min 46 s to
8 min 30 s a run in the same setting.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - search (trtol 2)
     - 14 min 17 s
     - 14 min 47 s
     - 14 min 38 s
     - 15 min 31 s
     - 14 min 29 s
   * - wake
     - 10 min 4 s
     - 9 min 7 s
     - 10 min 20 s
     - 13 min 40 s
     - 9 min 57 s
   * - energy
     - 3 min 30 s
     - -
     - -
     - -
     - -
   * - power
     - 7 min 26 s
     - -
     - -
     - -
     - -

The search run misses the 10-minute aim at every corner. With only two sense_mc samples running
beside it, a tt run of the same deck took 16 min 6 s (14 min 47 s of CPU), so a run's time varies with
the machine by about as much as with the number of runs beside it.

sense_mc
--------

A sample holds about 1.7 GB. In the CI run of this release the samples took 23.5 s on average at
-40 C (46 s at most), 21.8 s at 125 C (25 s at most) and 27.9 s at 1.5 V (70 s at most, where the
operating point still falls back to gmin stepping). Of that, 8 to 11 s is parsing and expanding the
kit's models. Before the latch presets and operating-point hints (doc/notes/sense_mc-operating-point.md)
an ss_cold sample took 50 to 90 s whenever the operating point fell back to gmin stepping, which it did
in four of five samples at -40 C. The 12 s aim is missed.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Wall time
   * - bias
     - 16 s
   * - sense_iv
     - 14 s
   * - sense_mc, one nominal sample
     - 22 s

Drawn sense column
------------------

``signoff run signoff/sa_array.toml`` runs in about a minute and a half. In the clean-clone CI run
of commit f0c3fe0 its checks took: DRC 15 s, LVS 7 s, extraction 6 s, the heavy_trip row at three
corners 26 s and the layout fault 14 s. ``make layout`` draws the column in Magic in about 5 s.

Continuous integration
----------------------

The clean-clone CI run of commit f0c3fe0, which adds the drawn column (``bash .ci/run`` with an empty
HOME, 8 cores, three signoff jobs at a time), took 86 minutes of wall time and 252 minutes of CPU time
(14,499 s user and 641 s system) and ended SIGNOFF OPEN on both configurations. It misses the
180 CPU-minute budget by as much as release 0.1 did; the column's own checks add under two minutes.

The CI run of release 0.1 (``bash .ci/run`` in a clean clone with an empty HOME, 8 cores, three
signoff jobs at a time) took 92 minutes of wall time and 263 minutes of CPU time (15,107 s user and
682 s system) and ended SIGNOFF OPEN. It misses the budget of 180 CPU-minutes, and the 30-minute aim.
The five search runs take about 73 CPU-minutes, the five wake runs 53, energy and power 11, and the
300 sense_mc samples about 120. On a 2-core machine with the same per-run times the wall time would
pass the 120-minute landing limit, so the wake bench's length and sense_mc's model expansion are the
next places to cut. The release-0.1 CI run took 66 minutes of wall time and 186 CPU-minutes.
