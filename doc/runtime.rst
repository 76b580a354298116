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

Wall time of each run in the clean-clone CI run of commit 1a06348, three signoff jobs at a time on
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
     - 12 min 5 s
     - 12 min 15 s
     - 12 min 3 s
     - 12 min 56 s
     - 11 min 52 s
   * - wake
     - 3 min 56 s
     - 6 min 18 s
     - 3 min 57 s
     - 4 min 20 s
     - 7 min 2 s
   * - energy
     - 2 min 39 s
     - -
     - -
     - -
     - -
   * - power
     - 5 min 17 s
     - -
     - -
     - -
     - -

The search run misses the 10-minute aim at every corner. In the CI run of commit b258c4a, beside
the uncut sense_mc deck, the same search runs took 14 min 36 s to 15 min 48 s, so a run's time
varies with what runs beside it by about a fifth.

sense_mc
--------

The deck is cut to what its rows need (doc/notes/sense_mc-cut-deck.md): about 920 devices against
about 2,050, and 0.76 GB a sample against 1.7 GB. One sample at -40 C alone takes 8.0 s by ngspice's
own count, against 16.8 s for the deck before the cut on the same seed. In the CI run of commit
1a06348 the run folders give 6.4 s on average (11.8 s at most) at -40 C, 6.1 s (8.0 s) at 125 C and
6.3 s (11.7 s) at 1.5 V, taken as the span between each run's command and log files. In the CI run
of commit b258c4a the uncut deck took 21 to 28 s a sample.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Wall time
   * - bias
     - 16 s
   * - sense_iv
     - 14 s
   * - array_latch
     - 36 s

array_latch's time is from ``signoff run -j 3 signoff/wolmatchline.toml`` on commit c9fd3ca, where
it took 34 to 37 s at each of the five corners. In a scratch run of the deck with its presets
written as plain numbers, ngspice's own count gave 23 s of 43 s to expanding the array's
subcircuits.

Drawn sense column
------------------

``signoff run signoff/sa_array.toml`` runs in about a minute and a half. In the clean-clone CI run
of commit f0c3fe0 its checks took: DRC 15 s, LVS 7 s, extraction 6 s, the heavy_trip row at three
corners 26 s and the layout fault 14 s. ``make layout`` draws the column in Magic in about 5 s.

Continuous integration
----------------------

The clean-clone CI run of commit 476bc1b (``bash .ci/run`` with an empty HOME and CI=true, 8 cores,
three signoff jobs at a time), the first with the cell array powered in every deck and with the
array_latch bench, took 48 minutes of wall time and 140 minutes of CPU time (8,011 s user and 397 s
system) and ended SIGNOFF OPEN on both configurations. Its run folders give the five search runs
57 minutes, the five wake runs 28, energy and power 9, the five array_latch runs 3.5 and the 300
sense_mc samples 35, each taken as the span between a run's command and log files. It meets the
budget of 180 CPU-minutes and misses the 30-minute aim. The clean-clone run of the next commit,
8a93035, which changes only this page and the pending list, took 51 minutes of wall time and 148
CPU-minutes (8,494 s user and 396 s system), SIGNOFF OPEN on both with the same figures.

The clean-clone CI run of commit 5b210b0 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores,
three signoff jobs at a time), whose benches differ from 1a06348's only by the power bench's print of
the CLK pin's share, took 38 minutes of wall time and 111 minutes of CPU time (6,329 s user and 306 s
system) and ended SIGNOFF OPEN on both configurations, with the same figures. It meets the budget of
180 CPU-minutes and 75 minutes of wall time and misses the 30-minute aim. Its CPU time is 22 minutes
under 1a06348's with the same decks; nothing else ran on the machine beside it, and what ran beside
the earlier run is not recorded, so the difference is not traced.

The clean-clone CI run of commit 1a06348 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores,
three signoff jobs at a time) took 46 minutes of wall time and 133 minutes of CPU time (7,665 s user
and 335 s system) and ended SIGNOFF OPEN on both configurations. It meets the budget of 180
CPU-minutes and misses the 30-minute aim. The five search runs take about 61 CPU-minutes, the five
wake runs 26, energy and power 8, and the 300 sense_mc samples about 32.

The clean-clone CI run of commit b258c4a, the same circuit and decks before the sense_mc cut and the
energy groups, took 84 minutes of wall time and 247 minutes of CPU time (14,148 s user and 665 s
system). The run of commit f0c3fe0, which added the drawn column, took 86 minutes and 252
CPU-minutes, and the run of release 0.1 92 minutes and 263 CPU-minutes. On a 2-core machine with the
same per-run times a run of more than about 220 CPU-minutes would pass the 120-minute landing limit.
