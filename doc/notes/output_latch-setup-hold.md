# Output latch: setup and hold

The first output latch buffered D through an inverter ahead of the master pass gate. In a scratch latch testbench that was not kept (16 latches on each strobe driver, D swept against CK) a falling D needed 130 ps of setup at ss_cold, which exceeds the 100 ps allowed. Its hold was -47 ps, far more margin than needed.

The input inverter was removed so the sensor output drives the master pass gate directly. Q now comes from an inverter on the slave node, which restores the polarity. Setup is at most 35 ps at every corner and clock-to-Q drops by one stage. Hold became positive, with the worst case 45 ps at ss_cold for a rising D, which still leaves 55 ps before the sensor output can change after the strobe.

Driving the master pass pfet from CK itself was also tried. It made hold negative at every corner, but a rising D then needed 140 ps of setup at ss_cold, so that version was not kept.
