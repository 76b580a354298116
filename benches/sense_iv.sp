sense amplifier and match-line conductances
* the amplifier's line and three rows are forced by one slow ramp, each through its own source

.include $ROOT/netlist/tcam_cell.sp
.include $ROOT/netlist/tcam_row.sp

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
.csparam half_vdda={vdda/2}
vbias0 bias0 0 0
vbias1 bias1 0 0
vpd pd 0 0
xbias pd bias0 bias1 na na vgref vbfeed vbfol vbsn vdda 0 bias
cstarve vbsn 0 20f

* reset and release G, then ramp
vrst rst_drive 0 pwl(0 {vdda} 2n {vdda} 2.1n 0)
rrst rst_drive mlrst 1k
vpre pre_drive 0 pwl(0 {vdda} 2n {vdda} 2.1n 0)
rpre pre_drive pre 1k
vexc excb 0 {vdda}
vramp ramp 0 pwl(0 0 3n 0 43n 0.4)
vsense ramp ml_sense 0
xsa ml_sense mlrst pre excb vgref vbfeed vbfol sout vdda 0 sense_amp
csout sout 0 10f

* rows: heavy match, heavy one-bit miss in the far column, light (all X) match
vkl key_low_drive 0 0
rkl key_low_drive key_low 1k
vkh key_high_drive 0 {vdd}
rkh key_high_drive key_high 1k
vbl bl_drive 0 {vdd}
rbl bl_drive bl_idle 1k
vwl wl_drive 0 0
rwl wl_drive wl_off 1k
vheavy ramp ml_heavy 0
vmiss ramp ml_miss 0
vlight ramp ml_light 0
xheavy vdd 0 wl_off bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high
+ ml_heavy tcam_row
xmiss vdd 0 wl_off bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high
+ ml_miss tcam_row
xlight vdd 0 wl_off bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high key_low key_high
+ ml_light tcam_row
.ic v(xheavy.xcell0.a)={vdd} v(xheavy.xcell0.ab)=0 v(xheavy.xcell0.b)=0 v(xheavy.xcell0.bb)={vdd}
.ic v(xheavy.xcell1.a)={vdd} v(xheavy.xcell1.ab)=0 v(xheavy.xcell1.b)=0 v(xheavy.xcell1.bb)={vdd}
.ic v(xheavy.xcell2.a)={vdd} v(xheavy.xcell2.ab)=0 v(xheavy.xcell2.b)=0 v(xheavy.xcell2.bb)={vdd}
.ic v(xheavy.xcell3.a)={vdd} v(xheavy.xcell3.ab)=0 v(xheavy.xcell3.b)=0 v(xheavy.xcell3.bb)={vdd}
.ic v(xheavy.xcell4.a)={vdd} v(xheavy.xcell4.ab)=0 v(xheavy.xcell4.b)=0 v(xheavy.xcell4.bb)={vdd}
.ic v(xheavy.xcell5.a)={vdd} v(xheavy.xcell5.ab)=0 v(xheavy.xcell5.b)=0 v(xheavy.xcell5.bb)={vdd}
.ic v(xheavy.xcell6.a)={vdd} v(xheavy.xcell6.ab)=0 v(xheavy.xcell6.b)=0 v(xheavy.xcell6.bb)={vdd}
.ic v(xheavy.xcell7.a)={vdd} v(xheavy.xcell7.ab)=0 v(xheavy.xcell7.b)=0 v(xheavy.xcell7.bb)={vdd}
.ic v(xheavy.xcell8.a)={vdd} v(xheavy.xcell8.ab)=0 v(xheavy.xcell8.b)=0 v(xheavy.xcell8.bb)={vdd}
.ic v(xheavy.xcell9.a)={vdd} v(xheavy.xcell9.ab)=0 v(xheavy.xcell9.b)=0 v(xheavy.xcell9.bb)={vdd}
.ic v(xheavy.xcell10.a)={vdd} v(xheavy.xcell10.ab)=0 v(xheavy.xcell10.b)=0 v(xheavy.xcell10.bb)={vdd}
.ic v(xheavy.xcell11.a)={vdd} v(xheavy.xcell11.ab)=0 v(xheavy.xcell11.b)=0 v(xheavy.xcell11.bb)={vdd}
.ic v(xheavy.xcell12.a)={vdd} v(xheavy.xcell12.ab)=0 v(xheavy.xcell12.b)=0 v(xheavy.xcell12.bb)={vdd}
.ic v(xheavy.xcell13.a)={vdd} v(xheavy.xcell13.ab)=0 v(xheavy.xcell13.b)=0 v(xheavy.xcell13.bb)={vdd}
.ic v(xheavy.xcell14.a)={vdd} v(xheavy.xcell14.ab)=0 v(xheavy.xcell14.b)=0 v(xheavy.xcell14.bb)={vdd}
.ic v(xheavy.xcell15.a)={vdd} v(xheavy.xcell15.ab)=0 v(xheavy.xcell15.b)=0 v(xheavy.xcell15.bb)={vdd}
.ic v(xmiss.xcell0.a)={vdd} v(xmiss.xcell0.ab)=0 v(xmiss.xcell0.b)=0 v(xmiss.xcell0.bb)={vdd}
.ic v(xmiss.xcell1.a)={vdd} v(xmiss.xcell1.ab)=0 v(xmiss.xcell1.b)=0 v(xmiss.xcell1.bb)={vdd}
.ic v(xmiss.xcell2.a)={vdd} v(xmiss.xcell2.ab)=0 v(xmiss.xcell2.b)=0 v(xmiss.xcell2.bb)={vdd}
.ic v(xmiss.xcell3.a)={vdd} v(xmiss.xcell3.ab)=0 v(xmiss.xcell3.b)=0 v(xmiss.xcell3.bb)={vdd}
.ic v(xmiss.xcell4.a)={vdd} v(xmiss.xcell4.ab)=0 v(xmiss.xcell4.b)=0 v(xmiss.xcell4.bb)={vdd}
.ic v(xmiss.xcell5.a)={vdd} v(xmiss.xcell5.ab)=0 v(xmiss.xcell5.b)=0 v(xmiss.xcell5.bb)={vdd}
.ic v(xmiss.xcell6.a)={vdd} v(xmiss.xcell6.ab)=0 v(xmiss.xcell6.b)=0 v(xmiss.xcell6.bb)={vdd}
.ic v(xmiss.xcell7.a)={vdd} v(xmiss.xcell7.ab)=0 v(xmiss.xcell7.b)=0 v(xmiss.xcell7.bb)={vdd}
.ic v(xmiss.xcell8.a)={vdd} v(xmiss.xcell8.ab)=0 v(xmiss.xcell8.b)=0 v(xmiss.xcell8.bb)={vdd}
.ic v(xmiss.xcell9.a)={vdd} v(xmiss.xcell9.ab)=0 v(xmiss.xcell9.b)=0 v(xmiss.xcell9.bb)={vdd}
.ic v(xmiss.xcell10.a)={vdd} v(xmiss.xcell10.ab)=0 v(xmiss.xcell10.b)=0 v(xmiss.xcell10.bb)={vdd}
.ic v(xmiss.xcell11.a)={vdd} v(xmiss.xcell11.ab)=0 v(xmiss.xcell11.b)=0 v(xmiss.xcell11.bb)={vdd}
.ic v(xmiss.xcell12.a)={vdd} v(xmiss.xcell12.ab)=0 v(xmiss.xcell12.b)=0 v(xmiss.xcell12.bb)={vdd}
.ic v(xmiss.xcell13.a)={vdd} v(xmiss.xcell13.ab)=0 v(xmiss.xcell13.b)=0 v(xmiss.xcell13.bb)={vdd}
.ic v(xmiss.xcell14.a)={vdd} v(xmiss.xcell14.ab)=0 v(xmiss.xcell14.b)=0 v(xmiss.xcell14.bb)={vdd}
.ic v(xmiss.xcell15.a)=0 v(xmiss.xcell15.ab)={vdd} v(xmiss.xcell15.b)={vdd} v(xmiss.xcell15.bb)=0
.ic v(xlight.xcell0.a)=0 v(xlight.xcell0.ab)={vdd} v(xlight.xcell0.b)=0 v(xlight.xcell0.bb)={vdd}
.ic v(xlight.xcell1.a)=0 v(xlight.xcell1.ab)={vdd} v(xlight.xcell1.b)=0 v(xlight.xcell1.bb)={vdd}
.ic v(xlight.xcell2.a)=0 v(xlight.xcell2.ab)={vdd} v(xlight.xcell2.b)=0 v(xlight.xcell2.bb)={vdd}
.ic v(xlight.xcell3.a)=0 v(xlight.xcell3.ab)={vdd} v(xlight.xcell3.b)=0 v(xlight.xcell3.bb)={vdd}
.ic v(xlight.xcell4.a)=0 v(xlight.xcell4.ab)={vdd} v(xlight.xcell4.b)=0 v(xlight.xcell4.bb)={vdd}
.ic v(xlight.xcell5.a)=0 v(xlight.xcell5.ab)={vdd} v(xlight.xcell5.b)=0 v(xlight.xcell5.bb)={vdd}
.ic v(xlight.xcell6.a)=0 v(xlight.xcell6.ab)={vdd} v(xlight.xcell6.b)=0 v(xlight.xcell6.bb)={vdd}
.ic v(xlight.xcell7.a)=0 v(xlight.xcell7.ab)={vdd} v(xlight.xcell7.b)=0 v(xlight.xcell7.bb)={vdd}
.ic v(xlight.xcell8.a)=0 v(xlight.xcell8.ab)={vdd} v(xlight.xcell8.b)=0 v(xlight.xcell8.bb)={vdd}
.ic v(xlight.xcell9.a)=0 v(xlight.xcell9.ab)={vdd} v(xlight.xcell9.b)=0 v(xlight.xcell9.bb)={vdd}
.ic v(xlight.xcell10.a)=0 v(xlight.xcell10.ab)={vdd} v(xlight.xcell10.b)=0 v(xlight.xcell10.bb)={vdd}
.ic v(xlight.xcell11.a)=0 v(xlight.xcell11.ab)={vdd} v(xlight.xcell11.b)=0 v(xlight.xcell11.bb)={vdd}
.ic v(xlight.xcell12.a)=0 v(xlight.xcell12.ab)={vdd} v(xlight.xcell12.b)=0 v(xlight.xcell12.bb)={vdd}
.ic v(xlight.xcell13.a)=0 v(xlight.xcell13.ab)={vdd} v(xlight.xcell13.b)=0 v(xlight.xcell13.bb)={vdd}
.ic v(xlight.xcell14.a)=0 v(xlight.xcell14.ab)={vdd} v(xlight.xcell14.b)=0 v(xlight.xcell14.bb)={vdd}
.ic v(xlight.xcell15.a)=0 v(xlight.xcell15.ab)={vdd} v(xlight.xcell15.b)=0 v(xlight.xcell15.bb)={vdd}

.control
set num_threads=1
save i(vsense) i(vheavy) i(vmiss) i(vlight) v(ramp) v(sout) v(xsa.d1) v(xsa.g) @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vds]
tran 0.1n 43n

* current pushed into the line by the amplifier, and drawn by each row
let i_amp = -i(vsense)
let i_heavy = i(vheavy)
let i_miss = i(vmiss)
let i_light = i(vlight)
meas tran amp_lo find i_amp when v(ramp)=0.05
meas tran amp_hi find i_amp when v(ramp)=0.2
meas tran heavy_lo find i_heavy when v(ramp)=0.05
meas tran heavy_hi find i_heavy when v(ramp)=0.2
meas tran miss_lo find i_miss when v(ramp)=0.05
meas tran miss_hi find i_miss when v(ramp)=0.2
meas tran light_lo find i_light when v(ramp)=0.05
meas tran light_hi find i_light when v(ramp)=0.2
let g_n = (amp_hi - amp_lo) / 0.15
let g_leak = (heavy_hi - heavy_lo) / 0.15
let g_miss = (miss_hi - miss_lo) / 0.15
let g_light = (light_hi - light_lo) / 0.15
if g_n <= 0
  echo "sense_iv_error: the amplifier shows no negative conductance"
  quit 1
end
if g_miss <= g_n
  echo "sense_iv_error: a one-bit miss is not stable with this amplifier"
  quit 1
end
let pole_ratio = (g_n - g_leak) / (g_miss - g_n)
let gn_us = g_n * 1e6
let gmiss_us = g_miss * 1e6
let gleak_us = g_leak * 1e6
let glight_us = g_light * 1e6
echo "pole_ratio = $&pole_ratio"
echo "gn_us = $&gn_us"
echo "gmiss_us = $&gmiss_us"
echo "gleak_us = $&gleak_us"
echo "glight_us = $&glight_us"

* sensor trip referred to the line, and M1's saturation margin there
meas tran t_trip when v(sout)=$&half_vdda rise=1
meas tran ml_trip find v(ramp) at=t_trip
meas tran vds_trip find @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vds] at=t_trip
meas tran vdsat_trip find @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vdsat] at=t_trip
let threshold_mv = ml_trip * 1e3
let m1_margin_mv = (vds_trip - vdsat_trip) * 1e3
echo "threshold_mv = $&threshold_mv"
echo "m1_margin_mv = $&m1_margin_mv"
.endc
.end
