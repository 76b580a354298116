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
