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

Wall time of each run in the clean-clone CI run of commit b258c4a, three signoff jobs at a time on
the 8-core machine. Each run holds about 6 GB. The wake deck stops at the first search after the
release that reads every flag right (``make_stimulus.py --first-correct`` writes the check instants
into the stimulus), so it runs only as long as the wake-up needs; where no search reads right
(ss_cold and fs_hot) it runs the whole 140 ns. The same deck before it stopped early took 9 to 14
minutes a corner. The release-0.1 search deck (default trtol) took 5 min 46 s to 8 min 30 s a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - search (trtol 2)
     - 14 min 56 s
     - 15 min 7 s
     - 15 min 5 s
     - 15 min 48 s
     - 14 min 36 s
   * - wake
     - 4 min 4 s
     - 7 min 5 s
     - 3 min 55 s
     - 5 min 1 s
     - 7 min 37 s
   * - energy
     - 2 min 46 s
     - -
     - -
     - -
     - -
   * - power
     - 5 min 13 s
     - -
     - -
     - -
     - -

The search run misses the 10-minute aim at every corner.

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

The clean-clone CI run of commit b258c4a (``bash .ci/run`` with an empty HOME and CI=true, 8 cores,
three signoff jobs at a time) took 84 minutes of wall time and 247 minutes of CPU time (14,148 s user
and 665 s system) and ended SIGNOFF OPEN on both configurations. The shorter wake deck took about 28
CPU-minutes for its five runs against 53 before. The search runs (75 CPU-minutes) and the 300 sense_mc
samples of the deck before its cut (about 120) are the rest.

The clean-clone CI run of commit f0c3fe0, which added the drawn column, took 86 minutes of wall time
and 252 minutes of CPU time (14,499 s user and 641 s system). The CI run of release 0.1 took 92 minutes
of wall time and 263 minutes of CPU time (15,107 s user and 682 s system). On a 2-core machine with the
same per-run times a run of more than about 220 CPU-minutes would pass the 120-minute landing limit.
