* the macro with its supplies and pin loads, shared by the whole-macro testbenches

* KLU solves the 10,000-node macro several times faster than the default sparse solver
.option klu

.include $ROOT/netlist/tcam_cell.sp
.include $ROOT/netlist/tcam_row.sp
.include $ROOT/netlist/tcam_array.sp
.include $ROOT/netlist/dummy_column.sp
.include $ROOT/netlist/sa_array.sp
.include $ROOT/netlist/wolmatchline.sp

vdd vdd 0 {vdd}
.csparam vdd_value={vdd}
.csparam vdda_value={vdda}
.csparam half_vdd={vdd/2}
vdda vdda 0 {vdda}

xmacro CLK PD WE SE ADDR0 ADDR1 ADDR2 ADDR3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ CARE0 CARE1 CARE2 CARE3 CARE4 CARE5 CARE6 CARE7 CARE8 CARE9 CARE10 CARE11 CARE12 CARE13 CARE14 CARE15
+ BIAS0 BIAS1
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VALID vdd vdda 0 wolmatchline

* each output drives a flip-flop input and 10 fF
xload_match0 CLK MATCH0 0 0 vdd vdd q_match0 sky130_fd_sc_hd__dfxtp_1
cload_match0 MATCH0 0 10f
xload_match1 CLK MATCH1 0 0 vdd vdd q_match1 sky130_fd_sc_hd__dfxtp_1
cload_match1 MATCH1 0 10f
xload_match2 CLK MATCH2 0 0 vdd vdd q_match2 sky130_fd_sc_hd__dfxtp_1
cload_match2 MATCH2 0 10f
xload_match3 CLK MATCH3 0 0 vdd vdd q_match3 sky130_fd_sc_hd__dfxtp_1
cload_match3 MATCH3 0 10f
xload_match4 CLK MATCH4 0 0 vdd vdd q_match4 sky130_fd_sc_hd__dfxtp_1
cload_match4 MATCH4 0 10f
xload_match5 CLK MATCH5 0 0 vdd vdd q_match5 sky130_fd_sc_hd__dfxtp_1
cload_match5 MATCH5 0 10f
xload_match6 CLK MATCH6 0 0 vdd vdd q_match6 sky130_fd_sc_hd__dfxtp_1
cload_match6 MATCH6 0 10f
xload_match7 CLK MATCH7 0 0 vdd vdd q_match7 sky130_fd_sc_hd__dfxtp_1
cload_match7 MATCH7 0 10f
xload_match8 CLK MATCH8 0 0 vdd vdd q_match8 sky130_fd_sc_hd__dfxtp_1
cload_match8 MATCH8 0 10f
xload_match9 CLK MATCH9 0 0 vdd vdd q_match9 sky130_fd_sc_hd__dfxtp_1
cload_match9 MATCH9 0 10f
xload_match10 CLK MATCH10 0 0 vdd vdd q_match10 sky130_fd_sc_hd__dfxtp_1
cload_match10 MATCH10 0 10f
xload_match11 CLK MATCH11 0 0 vdd vdd q_match11 sky130_fd_sc_hd__dfxtp_1
cload_match11 MATCH11 0 10f
xload_match12 CLK MATCH12 0 0 vdd vdd q_match12 sky130_fd_sc_hd__dfxtp_1
cload_match12 MATCH12 0 10f
xload_match13 CLK MATCH13 0 0 vdd vdd q_match13 sky130_fd_sc_hd__dfxtp_1
cload_match13 MATCH13 0 10f
xload_match14 CLK MATCH14 0 0 vdd vdd q_match14 sky130_fd_sc_hd__dfxtp_1
cload_match14 MATCH14 0 10f
xload_match15 CLK MATCH15 0 0 vdd vdd q_match15 sky130_fd_sc_hd__dfxtp_1
cload_match15 MATCH15 0 10f
xload_valid CLK VALID 0 0 vdd vdd q_valid sky130_fd_sc_hd__dfxtp_1
cload_valid VALID 0 10f

