sense column under mismatch: one heavy match against the weakest single-bit misses
* key 0100000000000010 (bit 15 first); rows: heavy match, and misses in the far columns 15 (B stack) and 14 (A stack).
* A miss in a near column conducts through less match-line wire, so it decays faster and is left out.

.include $ROOT/netlist/tcam_row.sp
.include $ROOT/netlist/sa_array.sp

* KLU runs this deck about a quarter faster than the default sparse solver
.option klu

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
.csparam half_vdda={vdda/2}

* clock and controls
vclk clk_drive 0 pwl(0 0 2n 0 2.1n {vdd})
rclk clk_drive clk 1k
vse se_drive 0 {vdd}
rse se_drive se 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vcare care_drive 0 {vdd}
rcare care_drive care 1k
vone one_drive 0 {vdd}
rone one_drive key_one 1k
vzero zero_drive 0 0
rzero zero_drive key_zero 1k

* search lines
* the far columns 14 and 15 decide the misses and keep a driver each. Column 1 and the thirteen
* key-0 columns only couple into stacks whose upper device is off, yet that coupling moves the
* separation by some 30 mV when their lines rise late, so every line keeps its own driver's
* edge: the thirteen key-0 drivers are one instance of thirteen-fold width (m=13, one mismatch
* draw), which loads the search enable as they do and drives their 39 compare gates
xsearch14 key_one care slen sl14 slb14 vdd 0 sl_driver
xsearch15 key_zero care slen sl15 slb15 vdd 0 sl_driver
xsearch_one key_one care slen sl_one slb_one vdd 0 sl_driver
xsearch_zero key_zero care slen sl_zero slb_zero vdd 0 sl_driver m=13

* dummy line and pulse generator
xsearch_dummy vdd vdd slen dsl dslb_unused vdd 0 sl_driver
xdummy dsl dsl_far 0 dummy_line
xpulse clk se pd dsl_far vbsn slen saen mlrst pre excb strb valid vdd vdda 0 pulse_gen
cvalid valid 0 10f

* dummy column: its wire and the compare gates on its line, the only load its cells put there
.subckt dummy_line SL FAR VSS
csl_0 SL VSS 0.80f
rsl_1 SL sl_1 4.5
csl_1 sl_1 VSS 0.80f
rsl_2 sl_1 sl_2 4.5
csl_2 sl_2 VSS 0.80f
rsl_3 sl_2 sl_3 4.5
csl_3 sl_3 VSS 0.80f
rsl_4 sl_3 sl_4 4.5
csl_4 sl_4 VSS 0.80f
rsl_5 sl_4 sl_5 4.5
csl_5 sl_5 VSS 0.80f
rsl_6 sl_5 sl_6 4.5
csl_6 sl_6 VSS 0.80f
rsl_7 sl_6 sl_7 4.5
csl_7 sl_7 VSS 0.80f
rsl_8 sl_7 sl_8 4.5
csl_8 sl_8 VSS 0.80f
rsl_9 sl_8 sl_9 4.5
csl_9 sl_9 VSS 0.80f
rsl_10 sl_9 sl_10 4.5
csl_10 sl_10 VSS 0.80f
rsl_11 sl_10 sl_11 4.5
csl_11 sl_11 VSS 0.80f
rsl_12 sl_11 sl_12 4.5
csl_12 sl_12 VSS 0.80f
rsl_13 sl_12 sl_13 4.5
csl_13 sl_13 VSS 0.80f
rsl_14 sl_13 sl_14 4.5
csl_14 sl_14 VSS 0.80f
rsl_15 sl_14 sl_15 4.5
csl_15 sl_15 VSS 0.80f
rfar sl_15 FAR 0.1
xgate0 VSS SL VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate1 VSS sl_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate2 VSS sl_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate3 VSS sl_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate4 VSS sl_4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate5 VSS sl_5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate6 VSS sl_6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate7 VSS sl_7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate8 VSS sl_8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate9 VSS sl_9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate10 VSS sl_10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate11 VSS sl_11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate12 VSS sl_12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate13 VSS sl_13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate14 VSS sl_14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate15 VSS sl_15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.32 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dummy_line

* rows as compare stacks with their data gates tied to the stored values, because the latches
* only hold those gates at a rail and cost 192 devices a word
* heavy 0100000000000010
xheavy0 vdd 0 sl_zero slb_zero ml0 0 tcam_compare
xheavy1 0 vdd sl_one slb_one ml0_1 0 tcam_compare
xheavy2 vdd 0 sl_zero slb_zero ml0_2 0 tcam_compare
xheavy3 vdd 0 sl_zero slb_zero ml0_3 0 tcam_compare
xheavy4 vdd 0 sl_zero slb_zero ml0_4 0 tcam_compare
xheavy5 vdd 0 sl_zero slb_zero ml0_5 0 tcam_compare
xheavy6 vdd 0 sl_zero slb_zero ml0_6 0 tcam_compare
xheavy7 vdd 0 sl_zero slb_zero ml0_7 0 tcam_compare
xheavy8 vdd 0 sl_zero slb_zero ml0_8 0 tcam_compare
xheavy9 vdd 0 sl_zero slb_zero ml0_9 0 tcam_compare
xheavy10 vdd 0 sl_zero slb_zero ml0_10 0 tcam_compare
xheavy11 vdd 0 sl_zero slb_zero ml0_11 0 tcam_compare
xheavy12 vdd 0 sl_zero slb_zero ml0_12 0 tcam_compare
xheavy13 vdd 0 sl_zero slb_zero ml0_13 0 tcam_compare
xheavy14 0 vdd sl14 slb14 ml0_14 0 tcam_compare
xheavy15 vdd 0 sl15 slb15 ml0_15 0 tcam_compare
xheavy_wire ml0 ml0_1 ml0_2 ml0_3 ml0_4 ml0_5 ml0_6 ml0_7 ml0_8 ml0_9 ml0_10 ml0_11 ml0_12 ml0_13 ml0_14 ml0_15 0 ml_wire

* far_b 1100000000000010
xfar_b0 vdd 0 sl_zero slb_zero ml1 0 tcam_compare
xfar_b1 0 vdd sl_one slb_one ml1_1 0 tcam_compare
xfar_b2 vdd 0 sl_zero slb_zero ml1_2 0 tcam_compare
xfar_b3 vdd 0 sl_zero slb_zero ml1_3 0 tcam_compare
xfar_b4 vdd 0 sl_zero slb_zero ml1_4 0 tcam_compare
xfar_b5 vdd 0 sl_zero slb_zero ml1_5 0 tcam_compare
xfar_b6 vdd 0 sl_zero slb_zero ml1_6 0 tcam_compare
xfar_b7 vdd 0 sl_zero slb_zero ml1_7 0 tcam_compare
xfar_b8 vdd 0 sl_zero slb_zero ml1_8 0 tcam_compare
xfar_b9 vdd 0 sl_zero slb_zero ml1_9 0 tcam_compare
xfar_b10 vdd 0 sl_zero slb_zero ml1_10 0 tcam_compare
xfar_b11 vdd 0 sl_zero slb_zero ml1_11 0 tcam_compare
xfar_b12 vdd 0 sl_zero slb_zero ml1_12 0 tcam_compare
xfar_b13 vdd 0 sl_zero slb_zero ml1_13 0 tcam_compare
xfar_b14 0 vdd sl14 slb14 ml1_14 0 tcam_compare
xfar_b15 0 vdd sl15 slb15 ml1_15 0 tcam_compare
xfar_b_wire ml1 ml1_1 ml1_2 ml1_3 ml1_4 ml1_5 ml1_6 ml1_7 ml1_8 ml1_9 ml1_10 ml1_11 ml1_12 ml1_13 ml1_14 ml1_15 0 ml_wire

* far_a 0000000000000010
xfar_a0 vdd 0 sl_zero slb_zero ml2 0 tcam_compare
xfar_a1 0 vdd sl_one slb_one ml2_1 0 tcam_compare
xfar_a2 vdd 0 sl_zero slb_zero ml2_2 0 tcam_compare
xfar_a3 vdd 0 sl_zero slb_zero ml2_3 0 tcam_compare
xfar_a4 vdd 0 sl_zero slb_zero ml2_4 0 tcam_compare
xfar_a5 vdd 0 sl_zero slb_zero ml2_5 0 tcam_compare
xfar_a6 vdd 0 sl_zero slb_zero ml2_6 0 tcam_compare
xfar_a7 vdd 0 sl_zero slb_zero ml2_7 0 tcam_compare
xfar_a8 vdd 0 sl_zero slb_zero ml2_8 0 tcam_compare
xfar_a9 vdd 0 sl_zero slb_zero ml2_9 0 tcam_compare
xfar_a10 vdd 0 sl_zero slb_zero ml2_10 0 tcam_compare
xfar_a11 vdd 0 sl_zero slb_zero ml2_11 0 tcam_compare
xfar_a12 vdd 0 sl_zero slb_zero ml2_12 0 tcam_compare
xfar_a13 vdd 0 sl_zero slb_zero ml2_13 0 tcam_compare
xfar_a14 vdd 0 sl14 slb14 ml2_14 0 tcam_compare
xfar_a15 vdd 0 sl15 slb15 ml2_15 0 tcam_compare
xfar_a_wire ml2 ml2_1 ml2_2 ml2_3 ml2_4 ml2_5 ml2_6 ml2_7 ml2_8 ml2_9 ml2_10 ml2_11 ml2_12 ml2_13 ml2_14 ml2_15 0 ml_wire

* the other amplifiers see a line of about average load, an estimate
cspare3 ml3 0 40f
cspare4 ml4 0 40f
cspare5 ml5 0 40f
cspare6 ml6 0 40f
cspare7 ml7 0 40f
cspare8 ml8 0 40f
cspare9 ml9 0 40f
cspare10 ml10 0 40f
cspare11 ml11 0 40f
cspare12 ml12 0 40f
cspare13 ml13 0 40f
cspare14 ml14 0 40f
cspare15 ml15 0 40f

xsense ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ mlrst pre excb pd 0 0 vbsn
+ sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15 vdda 0 sa_array
xflag0 sout0 strb match0 vdd 0 output_latch
xflag1 sout1 strb match1 vdd 0 output_latch
xflag2 sout2 strb match2 vdd 0 output_latch
cflag0 match0 0 12f
cflag1 match1 0 12f
cflag2 match2 0 12f

* pulse generator and output latches
* no input decides them before the clock, so they start with the search off and the flags
* high; left free, each sample's operating point put them wherever its newton path ended
.ic v(xpulse.s)=0 v(xpulse.vq)=0 v(xflag0.s)=0 v(xflag1.s)=0 v(xflag2.s)=0

* operating-point hints
* without them direct newton often fails at ss_cold and gmin stepping then takes up to a
* minute; some 1.5 V samples need about 130 iterations. The search enable and the dummy line
* sit at exactly 0 until the clock, so they are held there by .ic rather than hinted by
* .nodeset, whose missing node ngspice only warns about
.option itl1=150
.ic v(slen)=0 v(dsl)=0 v(dsl_far)=0
.ic v(xdummy.sl_1)=0 v(xdummy.sl_2)=0 v(xdummy.sl_3)=0 v(xdummy.sl_4)=0 v(xdummy.sl_5)=0
.ic v(xdummy.sl_6)=0 v(xdummy.sl_7)=0 v(xdummy.sl_8)=0 v(xdummy.sl_9)=0 v(xdummy.sl_10)=0
.ic v(xdummy.sl_11)=0 v(xdummy.sl_12)=0 v(xdummy.sl_13)=0 v(xdummy.sl_14)=0 v(xdummy.sl_15)=0

.control
set num_threads=1
save v(strb) v(match0) v(match1) v(match2) v(xsense.xamp0.d1) v(xsense.xamp1.d1) v(xsense.xamp2.d1)
tran 0.1n 8n
meas tran t_strobe when v(strb)=$&half_vdda rise=1

* separation at the mirror gate, the last analog node before the comparison with ITH
meas tran d1_0 find v(xsense.xamp0.d1) at=t_strobe
meas tran d1_1 find v(xsense.xamp1.d1) at=t_strobe
meas tran d1_2 find v(xsense.xamp2.d1) at=t_strobe
meas tran flag0 find v(match0) at=7.9n
meas tran flag1 find v(match1) at=7.9n
meas tran flag2 find v(match2) at=7.9n
let errors = (flag0 lt $&half_vdda) + (flag1 gt $&half_vdda) + (flag2 gt $&half_vdda)
let separation_mv = (min(d1_1, d1_2) - d1_0) * 1e3
let t_strobe_ns = t_strobe * 1e9
echo "errors = $&errors"
echo "separation_mv = $&separation_mv"
echo "t_strobe_ns = $&t_strobe_ns"
.endc
.end
