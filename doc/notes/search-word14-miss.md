# Search: one wrong flag at tt from the time step

In the whole-macro search at tt (`signoff sim signoff/wolmatchline.toml search --corner tt`), 143 of the 144 flags were right. MATCH14 read 0 after search 7 (key 00000 in columns 15 to 11, the other columns masked), although word 14 is all X and matched in every other search. Its match line grew to the rail and its sensor output was high 2 ns before the strobe in a second run of the same deck that saved the inner nodes. MATCH14 fell 0.2 ns after VALID rose in the first run, as a capture of 0 would, while in the second run the pre-charge rose only 0.15 ns after the strobe in that cycle, against about 1 ns in the others.

The cause was the transient's step control, not the circuit. The deck bounded the step at 0.5 ns and used ngspice's default truncation-error tolerance (trtol = 7). The same deck with any of the finer step controls below reads all 144 flags right. Each run below changed only the deck's step control and ran at tt, three or four at a time on the 8-core machine:

| Step control | Wrong flags | t_search | CPU time (user) |
|---|---|---|---|
| 0.5 ns bound, trtol 7 (release 0.1) | 1 | 4.356 ns | 6 min 17 s wall, alone |
| 0.2 ns bound | 0 | 4.353 ns | 7.2 min |
| 0.1 ns bound | 0 | 4.332 ns | 9.2 min |
| 0.5 ns bound, trtol 4 | 0 | 4.296 ns | 10.7 min |
| 0.5 ns bound, trtol 2 | 0 | 4.264 ns | 12.4 min |
| 0.5 ns bound, trtol 1 | 0 | 4.263 ns | 15.1 min |

The 50 ps bound of the release review gave 0 wrong flags and 4.282 ns. A step bound converges slowly in the search time (0.2 ns against 0.1 ns differ by 21 ps, 0.1 ns against 50 ps by 50 ps), while trtol converges fast. The deck now keeps the 0.5 ns bound with trtol = 2, the loosest of the settings tried whose figures stay put when it is halved (trtol 4 against 2 moves the search time by 32 ps): at tt trtol 1 moves the search time by 1 ps, and at ss_cold by 17 ps (7.076 ns against 7.059 ns), with every flag equal. The record of both checks is in doc/runtime.rst.

The reset race that was first suspected (MLRST and the sensor reset re-asserting 0.07 ns after STRB) is not needed to explain this miss. It stays a review finding for release 0.2.
