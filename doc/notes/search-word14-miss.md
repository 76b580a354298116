# Search: one wrong flag at tt (open)

In the whole-macro search at tt (`signoff sim signoff/wolmatchline.toml search --corner tt`), 143 of the 144 flags were right. MATCH14 read 0 after search 7 (key 00000 in columns 15 to 11, the other columns masked), although word 14 is all X and matched in every other search. Its match line grew to the rail and its sensor output was high 2 ns before the strobe in a second run of the same deck that saved the inner nodes. MATCH14 fell 0.2 ns after VALID rose in the first run, as a capture of 0 would, while in the second run the pre-charge rose only 0.15 ns after the strobe in that cycle, against about 1 ns in the others.

The cause is not found yet. A race between the strobe at the output latches and the sensor reset that follows it is the lead: the reset comes from ARM falling, and in that cycle it came much sooner after the strobe than the done chain allows. A scratch run of the pulse generator with three rows over four cycles (`sense_mc` circuit, tt) showed ARM falling 1 ns after the strobe every cycle. The miss is listed in signoff/pending under function_tt.
