whole-macro write and search
* the stimulus and the expected flags are made from the pattern by tools/make_stimulus.py

.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/search.sp

.control
set num_threads=1
save v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
* the default trtol of 7 misread one flag at tt; halving trtol from 2 moves no flag
* and the search time by under 20 ps at tt and ss_cold
option trtol=2
tran 0.1n $&tstop 0 0.5n uic
wrdata search.waves v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.endc
.end
