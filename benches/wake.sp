power-down wake-up with a write caught by PD
* the stimulus, the expected flags and the check instants are made from the pattern by tools/make_stimulus.py

.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/wake.sp

.control
set num_threads=1
save v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(pd) i(vdd) i(vdda)

* searches after the release, stopping at the first whose flags and VALID read right
* flag_check.py judges the record; this only ends the run early, so a search it takes for
* right but the check does not leaves the bench without a wake-up time, never with a false one
let search = 0
let searches = length(check_instant)
let started = 0
let woken = 0
while search < searches
  let t_check = check_instant[search]
  stop when time > $&t_check
  if started = 0
    tran 0.1n $&tstop 0 0.5n uic
    let started = 1
  else
    resume
  end
  delete all
  let last = length(time) - 1
  let right = v(valid)[last] gt $&half_vdd
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expected = check_flags[search * 16 + $bit]
    let seen = v(match$bit)[last] gt $&half_vdd
    if (expected = 2) | (seen = expected)
      let right = right + 1
    end
  end
  if right = 17
    let woken = 1
    break
  end
  let search = search + 1
end
if woken = 0
  resume
end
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
