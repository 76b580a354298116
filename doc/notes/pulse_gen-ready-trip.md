# Pulse generator: dummy-line detector trip point

The dummy-line detector was meant to assert RDY once DSL passed about 90 % of VDD. A DC sweep of skewed inverters in a scratch deck that was not kept (pfet up to 6 um against a 0.42 um nfet with L up to 4 um) put the trip point at 47 to 50 % of VDD at ss_cold and 72 to 81 % at ff_hot. A static gate cannot trip much above VDD minus the pfet threshold voltage, and that margin is smallest at the cold, low-voltage corners.

The detector is therefore a 3/0.15 pfet against a 0.42/0.5 nfet, and the settling of the dummy line from the trip point to 90 % is covered by the path that follows it (RDY, the ARM gate and the final MLRST and EXCB gates). The line level is checked where it matters. The search-path testbench (`path_CORNER_50.sp`) measures DSL and a real search line at the MLRST release and at the start of the EXCB pulse.
