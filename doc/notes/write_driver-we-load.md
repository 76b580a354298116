# Write driver: write-enable load

In the first write testbench at tt, the write-enable register reached its clock-to-Q threshold 0.82 ns after the clock edge, while the delayed clock inside the row decoder rises 0.44 ns after it. A write enable that falls this late leaves the decoder enabled while the new address settles, so a row that is not addressed can see a word-line pulse with the new data on the bit lines.

The cause was the write driver's write-enable input, which drove the four output gates directly. Across 16 drivers this loaded the register with about 320 fF instead of the one gate input it is sized for.

The write driver now buffers WE through two inverters, and its WE input is a single 0.42/0.84 um inverter. The finding came from a scratch write testbench that was not kept (registers, decoder, write drivers and two array rows). After the fix the write-enable clock-to-Q is 0.22 ns at tt and 0.32 ns at ss_cold, against a delayed clock of 0.44 ns and 0.63 ns, and no unaddressed word line rises above 0.05 V at any corner.
