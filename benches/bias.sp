bias start-up from all-zero and loop gain
* 16 amplifiers and the strobe chain's starving devices load the outputs, as in the macro

* sixteen idle amplifiers, each holding its line in reset
.subckt idle_amplifiers VGREF VBFEED VBFOL VDDA VSS
xamp0 ml0 VDDA VDDA VDDA VGREF VBFEED VBFOL sout0 VDDA VSS sense_amp
xamp1 ml1 VDDA VDDA VDDA VGREF VBFEED VBFOL sout1 VDDA VSS sense_amp
xamp2 ml2 VDDA VDDA VDDA VGREF VBFEED VBFOL sout2 VDDA VSS sense_amp
xamp3 ml3 VDDA VDDA VDDA VGREF VBFEED VBFOL sout3 VDDA VSS sense_amp
xamp4 ml4 VDDA VDDA VDDA VGREF VBFEED VBFOL sout4 VDDA VSS sense_amp
xamp5 ml5 VDDA VDDA VDDA VGREF VBFEED VBFOL sout5 VDDA VSS sense_amp
xamp6 ml6 VDDA VDDA VDDA VGREF VBFEED VBFOL sout6 VDDA VSS sense_amp
xamp7 ml7 VDDA VDDA VDDA VGREF VBFEED VBFOL sout7 VDDA VSS sense_amp
xamp8 ml8 VDDA VDDA VDDA VGREF VBFEED VBFOL sout8 VDDA VSS sense_amp
xamp9 ml9 VDDA VDDA VDDA VGREF VBFEED VBFOL sout9 VDDA VSS sense_amp
xamp10 ml10 VDDA VDDA VDDA VGREF VBFEED VBFOL sout10 VDDA VSS sense_amp
xamp11 ml11 VDDA VDDA VDDA VGREF VBFEED VBFOL sout11 VDDA VSS sense_amp
xamp12 ml12 VDDA VDDA VDDA VGREF VBFEED VBFOL sout12 VDDA VSS sense_amp
xamp13 ml13 VDDA VDDA VDDA VGREF VBFEED VBFOL sout13 VDDA VSS sense_amp
xamp14 ml14 VDDA VDDA VDDA VGREF VBFEED VBFOL sout14 VDDA VSS sense_amp
xamp15 ml15 VDDA VDDA VDDA VGREF VBFEED VBFOL sout15 VDDA VSS sense_amp
.ends

* strobe-chain starving gates, estimated
.subckt starve_load VBSN VSS
cgate VBSN VSS 20f
.ends

vdda vdda 0 {vdda}
* the ac copy has its own supply, held at zero during the transient to keep it short
vdda_ac vdda_ac 0 0
.csparam vdda_value={vdda}
* PD comes from the core, so it swings to vdd
vpd pd_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd pd_drive pd 1k
vb0 bias0 0 0
vb1 bias1 0 0

* transient copy: loop closed by a wire
xbias pd bias0 bias1 na na vgref vbfeed vbfol vbsn vdda 0 bias
xload vgref vbfeed vbfol vdda 0 idle_amplifiers
xstarve vbsn 0 starve_load

* ac copy: loop broken between NA and the MB2 gates, which draw no current
xbias_ac 0 bias0 bias1 na_ac nag_ac vgref_ac vbfeed_ac vbfol_ac vbsn_ac vdda_ac 0 bias
xload_ac vgref_ac vbfeed_ac vbfol_ac vdda_ac 0 idle_amplifiers
xstarve_ac vbsn_ac 0 starve_load
vinject nag_ac na_ac dc 0 ac 1

.control
set num_threads=1
save v(xbias.nr) v(pd) v(vgref)
tran 0.5n 300n uic
meas tran v_final avg v(xbias.nr) from=280n to=300n
meas tran t_release when v(pd)=0.9 fall=1
* a bias that never started would pass the settling test, so the current must be there too
if v_final < 20m
  echo "bias_error: replica drop $&v_final V at the end: the bias did not start"
  quit 1
end
let error = abs(v(xbias.nr)/v_final - 1)
let outside = error gt 0.01
let t_outside = time * outside
let t_last = vecmax(t_outside)
if t_last >= 250n
  echo "bias_error: bias still outside 1% of its final current at the end of the run"
  quit 1
end
let t_start_ns = (t_last - t_release) * 1e9
meas tran vgref_final avg v(vgref) from=280n to=300n
echo "t_start_ns = $&t_start_ns"
let replica_drop_mv = v_final * 1e3
echo "replica_drop_mv = $&replica_drop_mv"
echo "vgref_v = $&vgref_final"

alter vdda_ac dc = $&vdda_value
save v(na_ac) v(nag_ac)
op
ac dec 20 1k 10g
let loop = mag(v(na_ac)/v(nag_ac))
let loop_gain = vecmax(loop)
let loop_dc = loop[0]
echo "loop_gain = $&loop_gain"
echo "loop_gain_dc = $&loop_dc"
.endc
.end
