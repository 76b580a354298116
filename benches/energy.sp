match-line sensing energy of one search with one match and fifteen single-bit misses
* the stimulus is made from the pattern by tools/make_stimulus.py; the second of two searches is measured

.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/energy.sp

.control
set num_threads=1
save v(clk) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vdd) i(vdda)

* VDDA groups by their pfets' channel currents; a device that is renamed or gone is an error.
* The sensors (M10 to M16) sit inside each amplifier.
set amplifiers = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set amp_devices = ( xm5 xm8 xm2 )
set line_devices = ( xm3a xm3b xm7 )
set sensor_devices = ( xm10 xm13 xm14 xm16 )
set bias_devices = ( xmp1 xmp2 xms3 xmd2 xmd6 xmd9 xmd10 xmd7 xmn2 xmg1 xmg2 xmg3 xmg4 xmg5 xmg6 xmf2 xmh2 xmt1 xmk1 xmk3 xmk5 xmk9 xmk10 )
foreach amp $amplifiers
  foreach device $amp_devices $line_devices $sensor_devices
    save @m.xmacro.xsense.xamp{$amp}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
end
foreach device $bias_devices
  save @m.xmacro.xsense.xbias.{$device}.msky130_fd_pr__pfet_01v8[id]
end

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

* the same cycle by group; the control-line drivers are what the groups leave of the total
let q_amp = 0
let q_line = 0
let q_sensor = 0
let q_bias = 0
foreach amp $amplifiers
  foreach device $amp_devices
    meas tran q integ @m.xmacro.xsense.xamp{$amp}.{$device}.msky130_fd_pr__pfet_01v8[id] from=t_last to=$&tstop
    let q_amp = q_amp + q
  end
  foreach device $line_devices
    meas tran q integ @m.xmacro.xsense.xamp{$amp}.{$device}.msky130_fd_pr__pfet_01v8[id] from=t_last to=$&tstop
    let q_line = q_line + q
  end
  foreach device $sensor_devices
    meas tran q integ @m.xmacro.xsense.xamp{$amp}.{$device}.msky130_fd_pr__pfet_01v8[id] from=t_last to=$&tstop
    let q_sensor = q_sensor + q
  end
end
foreach device $bias_devices
  meas tran q integ @m.xmacro.xsense.xbias.{$device}.msky130_fd_pr__pfet_01v8[id] from=t_last to=$&tstop
  let q_bias = q_bias + q
end
let q_control = -q_sense - q_amp - q_line - q_sensor - q_bias
let to_fj = $&vdda_value / 256 * 1e15
let amp_fj = q_amp * to_fj
let line_fj = q_line * to_fj
let sensor_fj = q_sensor * to_fj
let bias_fj = q_bias * to_fj
let control_fj = q_control * to_fj
echo "amp_fj = $&amp_fj"
echo "line_fj = $&line_fj"
echo "sensor_fj = $&sensor_fj"
echo "bias_fj = $&bias_fj"
echo "control_fj = $&control_fj"
.endc
.end
