# Sense amplifier: follower slew and pole ratio

In the first cut a matched 60 fF line was flagged 2.5 ns after release at tt, and a light one never within the scratch window. LS moved only a third as fast as ML because the follower pulls LS up only through its current source M5, and LS carried about 30 fF (the 50 fF coupling capacitor in series with M1's 17 fF gate, M4's gate and well). The coupling capacitor is now 3.2 x 3.2 um, M1 and the bias unit are 0.5/1 um and M4 is 1/0.25 um, which brought the heavy line's flag to 2.3 ns after release.

The sense_iv testbench then gave a pole ratio of 2.4 at tt with k = 3, above the limit of 2. The replica stack in the bias also used 0.4 um compare devices while the cell uses 0.32 um. With the replica matched to the cell and k = 2 the ratio is 0.99 at tt.
