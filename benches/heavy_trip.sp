sense column alone: a heavy matched word against fifteen lines of average load
* the controls are PWL sources with the pulse generator's tt timing through about 100 ohm, as its
* VDDA drivers give; the column is the drawn one

.include $ROOT/build/netlist/tcam_store.spice
.include $ROOT/build/netlist/tcam_compare.spice
.include $ROOT/netlist/tcam_cell.sp
.include $ROOT/netlist/tcam_row.sp
.include $ROOT/netlist/sa_array.sp

.option klu

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
.csparam half_vdda={vdda/2}

* release with the excitation pulse at 2.6 ns, end of precharge at 3.5 ns
vmlrst mlrst_drive 0 pwl(0 {vdda} 2.6n {vdda} 2.7n 0)
rmlrst mlrst_drive mlrst 100
vexcb excb_drive 0 pwl(0 {vdda} 2.6n {vdda} 2.65n 0 2.85n 0 2.9n {vdda})
rexcb excb_drive excb 100
vpre pre_drive 0 pwl(0 {vdda} 3.4n {vdda} 3.5n 0)
rpre pre_drive pre 100
vpd pd_drive 0 0
rpd pd_drive pd 1k

* the heavy word: every cell cares and stores 0 with its SL device gates at VSS, so no stack
* conducts; its latches are written through a word line held high
xheavy ml0 vdd 0 heavy_word
.subckt heavy_word ML VDD VSS
xcell0 VDD VDD VSS VSS VDD VSS VSS ML VDD VSS tcam_cell
xcell1 VDD VDD VSS VSS VDD VSS VSS ml1 VDD VSS tcam_cell
xcell2 VDD VDD VSS VSS VDD VSS VSS ml2 VDD VSS tcam_cell
xcell3 VDD VDD VSS VSS VDD VSS VSS ml3 VDD VSS tcam_cell
xcell4 VDD VDD VSS VSS VDD VSS VSS ml4 VDD VSS tcam_cell
xcell5 VDD VDD VSS VSS VDD VSS VSS ml5 VDD VSS tcam_cell
xcell6 VDD VDD VSS VSS VDD VSS VSS ml6 VDD VSS tcam_cell
xcell7 VDD VDD VSS VSS VDD VSS VSS ml7 VDD VSS tcam_cell
xcell8 VDD VDD VSS VSS VDD VSS VSS ml8 VDD VSS tcam_cell
xcell9 VDD VDD VSS VSS VDD VSS VSS ml9 VDD VSS tcam_cell
xcell10 VDD VDD VSS VSS VDD VSS VSS ml10 VDD VSS tcam_cell
xcell11 VDD VDD VSS VSS VDD VSS VSS ml11 VDD VSS tcam_cell
xcell12 VDD VDD VSS VSS VDD VSS VSS ml12 VDD VSS tcam_cell
xcell13 VDD VDD VSS VSS VDD VSS VSS ml13 VDD VSS tcam_cell
xcell14 VDD VDD VSS VSS VDD VSS VSS ml14 VDD VSS tcam_cell
xcell15 VDD VDD VSS VSS VDD VSS VSS ml15 VDD VSS tcam_cell
xwire ML ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 VSS ml_wire
.ends heavy_word

* the other lines, matched, of about average load
cline1 ml1 0 40f
cline2 ml2 0 40f
cline3 ml3 0 40f
cline4 ml4 0 40f
cline5 ml5 0 40f
cline6 ml6 0 40f
cline7 ml7 0 40f
cline8 ml8 0 40f
cline9 ml9 0 40f
cline10 ml10 0 40f
cline11 ml11 0 40f
cline12 ml12 0 40f
cline13 ml13 0 40f
cline14 ml14 0 40f
cline15 ml15 0 40f

xsense ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ mlrst pre excb pd 0 0 vbsn
+ sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15 vdda 0 sa_array
cvbsn vbsn 0 20f
cout0 sout0 0 5f
cout1 sout1 0 5f
cout2 sout2 0 5f
cout3 sout3 0 5f
cout4 sout4 0 5f
cout5 sout5 0 5f
cout6 sout6 0 5f
cout7 sout7 0 5f
cout8 sout8 0 5f
cout9 sout9 0 5f
cout10 sout10 0 5f
cout11 sout11 0 5f
cout12 sout12 0 5f
cout13 sout13 0 5f
cout14 sout14 0 5f
cout15 sout15 0 5f

.control
set num_threads=1
save v(excb) v(sout0)
tran 0.01n 22n 0 0.05n

* a failed meas keeps its old value, so each one starts from a value it cannot measure
let t_exc = -1
let t_heavy = -1
meas tran t_exc when v(excb)=$&half_vdda rise=1
meas tran t_heavy when v(sout0)=$&half_vdda rise=1
if t_exc < 0
  echo "heavy_trip_error: no end of the excitation pulse"
  quit 1
end
if t_heavy < 0
  echo "heavy_trip_error: the heavy matched line never trips its sensor"
  quit 1
end
let heavy_trip_ns = (t_heavy - t_exc) * 1e9
echo "heavy_trip_ns = $&heavy_trip_ns"
.endc
.end
