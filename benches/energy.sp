match-line sensing energy of one search with one match and fifteen single-bit misses
* the stimulus is made from the pattern by tools/make_stimulus.py; the last cycle is the one measured

.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/energy.sp

.control
set num_threads=1
save v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vdd) i(vdda)
tran 0.1n $&tstop 0 0.5n uic
wrdata energy.waves v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)

* charge from VDDA over the whole last cycle, which is a search
meas tran t_last when v(clk)=$&half_vdd rise=last
meas tran q_sense integ i(vdda) from=t_last to=$&tstop
meas tran q_core integ i(vdd) from=t_last to=$&tstop
let fj_per_bit = -q_sense * $&vdda_value / 256 * 1e15
let core_fj_per_bit = -q_core * $&vdd_value / 256 * 1e15
echo "fj_per_bit = $&fj_per_bit"
echo "core_fj_per_bit = $&core_fj_per_bit"
.endc
.end
