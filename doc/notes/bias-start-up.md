# Bias: start-up held off and slow settling

The first bias did not start in the bias testbench at tt (`benches/bias.sp`, all nodes at zero, PD released at 1 ns). The replica drop was 26 nV at 300 ns. The start-up pull-up on SU was a pfet driven by PDB, so it conducted only while PD was high, when the clamps hold SU low. Its gate now takes PD, so the pull-up conducts once PD is released.

With that fixed the bias started but took 118 ns to settle within 1 %, and 2.5 minutes of simulation. The sixteen follower loads (each four 1/2 um pfets) and the VGREF legs hung on the loop node NB, about 1 pF driven by 2.5 uA. The follower and feed currents now come from their own diodes (MH2, MF2), the VGREF legs from a buffered gate line NB2, and the loop mirror uses 1/1 um units. The start-up pull-up is 4 um long instead of 8. The same testbench gives 24 ns and a loop gain of 0.60 at tt.
