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

Search bench
------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time
     - Peak memory
     - Run
   * - tt
     - 6 min 17 s
     - 6.1 GB
     - ``signoff sim signoff/wolmatchline.toml search --corner tt``, alone on the 8-core machine
   * - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 6 min 8 s, 5 min 46 s, 6 min 25 s, 8 min 30 s, 6 min 14 s
     - about 6 GB each
     - the CI run below, three runs at a time

The search run stays under the 10-minute aim at every corner. A sense_mc sample took about 20 s.

Other benches at tt
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time
   * - bias
     - 16 s
   * - sense_iv
     - 14 s
   * - sense_mc, one sample
     - 21 s (the 10 s aim is missed)

Continuous integration
----------------------

The CI run of this release (``bash .ci/run`` in a clean clone with an empty HOME, 8 cores, three
signoff jobs at a time) took 66 minutes of wall time and 186 minutes of CPU time. The 30-minute aim is
missed. sense_mc's 300 samples (two temperatures and the 1.5 V stretch row) take about half of it.
