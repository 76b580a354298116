# Pulse generator: strobe too early with the real bias

With the real bias in place of the scratch stand-in, the sense_mc testbench at tt (`signoff sim signoff/wolmatchline.toml sense_mc --corner tt --samples 0`) put the strobe 2.76 ns after the clock edge and read the heavy matched row as a miss. The bias gives VBSN from I_B of about 2.5 uA where the stand-in used 4 uA, and the heavy line needs about 2.3 ns after release to trip its sensor. The two strobe-stage capacitors were enlarged from 2 x 2 um to 2.5 x 2.5 um, which moved the strobe to 3.9 ns after the clock and gave no errors and 558 mV of separation in the same run. This retune does not track the line's time constant over corners; see search-heavy-lines-fs_hot.md.
