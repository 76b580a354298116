# Pulse generator: first-cut timing

The first pulse generator missed most of its timing budget in a scratch search-path testbench at tt that was not kept (pulse generator, 17 search-line drivers with their RC loads, strobe and valid loads). SLEN rose 0.51 ns after the clock edge, MLRST was released at 1.26 ns, the EXCB pulse was 0.77 ns wide, STRB came 4.5 ns after the clock and DONE followed STRB by 0.95 ns.

There were three causes. The delay inverters for the excitation width and the done delay used 0.5 um channels, and each stage took about 0.15 ns instead of the 0.05 ns assumed. The search register passed the start of a search to its slave through the nfet of the pass gate, which opens one clock stage after the pfet, and then through a NOR and two buffers. The strobe chain had three starved stages, and the inverter after each starved node added about 0.3 ns on the slow ramp.

The register now stores the request inverted, so the pfet of the slave pass gate carries the start of a search and a single NAND and inverter drive SLEN. The excitation and done chains use minimum-length inverters. EXCB and MLRST are single VDDA gates driven from ARM, so both move one stage after ARM. The strobe chain has two starved stages with 2.6 um tails. After the changes, the same testbench gives SLEN at 0.32 ns, MLRST release at 0.84 ns, a 0.22 ns EXCB pulse and STRB at 2.38 ns.
