power-down wake-up with a write caught by PD
* the stimulus and the expected flags are made from the pattern by tools/make_stimulus.py

.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/wake.sp

.control
set num_threads=1
save v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(pd) i(vdd) i(vdda)
tran 0.1n $&tstop 0 0.5n uic
wrdata wake.waves v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)

* leakage over the last 15 ns before the release, with the stored words held
meas tran t_release when v(pd)=$&half_vdd fall=last
let t_from = t_release - 16n
let t_to = t_release - 1n
meas tran i_core avg i(vdd) from=$&t_from to=$&t_to
meas tran i_sense avg i(vdda) from=$&t_from to=$&t_to
let pd_leak_ua = -(i_core + i_sense) * 1e6
echo "pd_leak_ua = $&pd_leak_ua"
.endc
.end
