power while searching seeded random keys at 100 MHz
* the stimulus is made from the pattern and the random keys by tools/make_stimulus.py

.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/power.sp

.csparam random_window=60e-9

* power drawn from the CLK pin's driver, in watts as volts
bclk_pin p_clk_pin 0 v=-i(vclk)*v(clk_drive)

.control
set num_threads=1
save v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vdd) i(vdda) v(p_clk_pin)
tran 0.1n $&tstop 0 0.5n uic
wrdata power.waves v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)

* average over the random searches at the end of the run
let t_from = $&tstop - $&random_window
meas tran i_core avg i(vdd) from=$&t_from to=$&tstop
meas tran i_sense avg i(vdda) from=$&t_from to=$&tstop
let total_mw = -(i_core * $&vdd_value + i_sense * $&vdda_value) * 1e3
let sense_mw = -i_sense * $&vdda_value * 1e3
echo "total_mw = $&total_mw"
echo "sense_mw = $&sense_mw"
* the registers' clock load is charged from the CLK pin, not from a supply of the macro;
* it is printed beside the supplies so that no power goes unseen
meas tran p_clk avg v(p_clk_pin) from=$&t_from to=$&tstop
let clk_pin_mw = p_clk * 1e3
echo "clk_pin_mw = $&clk_pin_mw"
.endc
.end
