sense column under mismatch: one heavy match against the weakest single-bit misses
* key 0100000000000010 (bit 15 first); rows: heavy match, and misses in the far columns 15 (B stack) and 14 (A stack).
* A miss in a near column conducts through less match-line wire, so it decays faster and is left out.

.include $ROOT/netlist/tcam_cell.sp
.include $ROOT/netlist/tcam_row.sp
.include $ROOT/netlist/dummy_column.sp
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
vdata0 data_drive0 0 0
rdata0 data_drive0 data0 1k
vdata1 data_drive1 0 {vdd}
rdata1 data_drive1 data1 1k
vdata2 data_drive2 0 0
rdata2 data_drive2 data2 1k
vdata3 data_drive3 0 0
rdata3 data_drive3 data3 1k
vdata4 data_drive4 0 0
rdata4 data_drive4 data4 1k
vdata5 data_drive5 0 0
rdata5 data_drive5 data5 1k
vdata6 data_drive6 0 0
rdata6 data_drive6 data6 1k
vdata7 data_drive7 0 0
rdata7 data_drive7 data7 1k
vdata8 data_drive8 0 0
rdata8 data_drive8 data8 1k
vdata9 data_drive9 0 0
rdata9 data_drive9 data9 1k
vdata10 data_drive10 0 0
rdata10 data_drive10 data10 1k
vdata11 data_drive11 0 0
rdata11 data_drive11 data11 1k
vdata12 data_drive12 0 0
rdata12 data_drive12 data12 1k
vdata13 data_drive13 0 0
rdata13 data_drive13 data13 1k
vdata14 data_drive14 0 {vdd}
rdata14 data_drive14 data14 1k
vdata15 data_drive15 0 0
rdata15 data_drive15 data15 1k

* search lines and the dummy line
xsearch0 data0 care slen sl0 slb0 vdd 0 sl_driver
xsearch1 data1 care slen sl1 slb1 vdd 0 sl_driver
xsearch2 data2 care slen sl2 slb2 vdd 0 sl_driver
xsearch3 data3 care slen sl3 slb3 vdd 0 sl_driver
xsearch4 data4 care slen sl4 slb4 vdd 0 sl_driver
xsearch5 data5 care slen sl5 slb5 vdd 0 sl_driver
xsearch6 data6 care slen sl6 slb6 vdd 0 sl_driver
xsearch7 data7 care slen sl7 slb7 vdd 0 sl_driver
xsearch8 data8 care slen sl8 slb8 vdd 0 sl_driver
xsearch9 data9 care slen sl9 slb9 vdd 0 sl_driver
xsearch10 data10 care slen sl10 slb10 vdd 0 sl_driver
xsearch11 data11 care slen sl11 slb11 vdd 0 sl_driver
xsearch12 data12 care slen sl12 slb12 vdd 0 sl_driver
xsearch13 data13 care slen sl13 slb13 vdd 0 sl_driver
xsearch14 data14 care slen sl14 slb14 vdd 0 sl_driver
xsearch15 data15 care slen sl15 slb15 vdd 0 sl_driver
xsearch_dummy vdd vdd slen dsl dslb_unused vdd 0 sl_driver
xdummy dsl dsl_far vdd 0 dummy_column
xpulse clk se pd dsl_far vbsn slen saen mlrst pre excb strb valid vdd vdda 0 pulse_gen
cvalid valid 0 10f

* rows, latches preset at 1.5 V or 0 (the latch restores its rail)
vbl bl_drive 0 {vdd}
rbl bl_drive bl_idle 1k
vwl wl_drive 0 0
rwl wl_drive wl_off 1k
xheavy wl_off bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15
+ ml0 vdd 0 tcam_row
xfar_b wl_off bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15
+ ml1 vdd 0 tcam_row
xfar_a wl_off bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15
+ ml2 vdd 0 tcam_row

* one node of each latch is set and the other follows through its inverter, because every
* .ic node costs a scan of the whole matrix in each operating-point iteration
.ic v(xheavy.xcell0.a)=1.5 v(xheavy.xcell0.b)=0
.ic v(xheavy.xcell1.a)=0 v(xheavy.xcell1.b)=1.5
.ic v(xheavy.xcell2.a)=1.5 v(xheavy.xcell2.b)=0
.ic v(xheavy.xcell3.a)=1.5 v(xheavy.xcell3.b)=0
.ic v(xheavy.xcell4.a)=1.5 v(xheavy.xcell4.b)=0
.ic v(xheavy.xcell5.a)=1.5 v(xheavy.xcell5.b)=0
.ic v(xheavy.xcell6.a)=1.5 v(xheavy.xcell6.b)=0
.ic v(xheavy.xcell7.a)=1.5 v(xheavy.xcell7.b)=0
.ic v(xheavy.xcell8.a)=1.5 v(xheavy.xcell8.b)=0
.ic v(xheavy.xcell9.a)=1.5 v(xheavy.xcell9.b)=0
.ic v(xheavy.xcell10.a)=1.5 v(xheavy.xcell10.b)=0
.ic v(xheavy.xcell11.a)=1.5 v(xheavy.xcell11.b)=0
.ic v(xheavy.xcell12.a)=1.5 v(xheavy.xcell12.b)=0
.ic v(xheavy.xcell13.a)=1.5 v(xheavy.xcell13.b)=0
.ic v(xheavy.xcell14.a)=0 v(xheavy.xcell14.b)=1.5
.ic v(xheavy.xcell15.a)=1.5 v(xheavy.xcell15.b)=0
.ic v(xfar_b.xcell0.a)=1.5 v(xfar_b.xcell0.b)=0
.ic v(xfar_b.xcell1.a)=0 v(xfar_b.xcell1.b)=1.5
.ic v(xfar_b.xcell2.a)=1.5 v(xfar_b.xcell2.b)=0
.ic v(xfar_b.xcell3.a)=1.5 v(xfar_b.xcell3.b)=0
.ic v(xfar_b.xcell4.a)=1.5 v(xfar_b.xcell4.b)=0
.ic v(xfar_b.xcell5.a)=1.5 v(xfar_b.xcell5.b)=0
.ic v(xfar_b.xcell6.a)=1.5 v(xfar_b.xcell6.b)=0
.ic v(xfar_b.xcell7.a)=1.5 v(xfar_b.xcell7.b)=0
.ic v(xfar_b.xcell8.a)=1.5 v(xfar_b.xcell8.b)=0
.ic v(xfar_b.xcell9.a)=1.5 v(xfar_b.xcell9.b)=0
.ic v(xfar_b.xcell10.a)=1.5 v(xfar_b.xcell10.b)=0
.ic v(xfar_b.xcell11.a)=1.5 v(xfar_b.xcell11.b)=0
.ic v(xfar_b.xcell12.a)=1.5 v(xfar_b.xcell12.b)=0
.ic v(xfar_b.xcell13.a)=1.5 v(xfar_b.xcell13.b)=0
.ic v(xfar_b.xcell14.a)=0 v(xfar_b.xcell14.b)=1.5
.ic v(xfar_b.xcell15.a)=0 v(xfar_b.xcell15.b)=1.5
.ic v(xfar_a.xcell0.a)=1.5 v(xfar_a.xcell0.b)=0
.ic v(xfar_a.xcell1.a)=0 v(xfar_a.xcell1.b)=1.5
.ic v(xfar_a.xcell2.a)=1.5 v(xfar_a.xcell2.b)=0
.ic v(xfar_a.xcell3.a)=1.5 v(xfar_a.xcell3.b)=0
.ic v(xfar_a.xcell4.a)=1.5 v(xfar_a.xcell4.b)=0
.ic v(xfar_a.xcell5.a)=1.5 v(xfar_a.xcell5.b)=0
.ic v(xfar_a.xcell6.a)=1.5 v(xfar_a.xcell6.b)=0
.ic v(xfar_a.xcell7.a)=1.5 v(xfar_a.xcell7.b)=0
.ic v(xfar_a.xcell8.a)=1.5 v(xfar_a.xcell8.b)=0
.ic v(xfar_a.xcell9.a)=1.5 v(xfar_a.xcell9.b)=0
.ic v(xfar_a.xcell10.a)=1.5 v(xfar_a.xcell10.b)=0
.ic v(xfar_a.xcell11.a)=1.5 v(xfar_a.xcell11.b)=0
.ic v(xfar_a.xcell12.a)=1.5 v(xfar_a.xcell12.b)=0
.ic v(xfar_a.xcell13.a)=1.5 v(xfar_a.xcell13.b)=0
.ic v(xfar_a.xcell14.a)=1.5 v(xfar_a.xcell14.b)=0
.ic v(xfar_a.xcell15.a)=1.5 v(xfar_a.xcell15.b)=0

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
