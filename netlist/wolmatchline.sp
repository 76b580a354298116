* wolmatchline: 16 x 16 ternary CAM with stability-sensed match lines

.subckt wolmatchline CLK PD WE SE ADDR0 ADDR1 ADDR2 ADDR3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ CARE0 CARE1 CARE2 CARE3 CARE4 CARE5 CARE6 CARE7 CARE8 CARE9 CARE10 CARE11 CARE12 CARE13 CARE14 CARE15
+ BIAS0 BIAS1
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VALID VDD VDDA VSS

* input registers
xreg_we CLK WE PD we_q VDD VSS input_register
xreg_addr0 CLK ADDR0 VSS addr_q0 VDD VSS input_register
xreg_addr1 CLK ADDR1 VSS addr_q1 VDD VSS input_register
xreg_addr2 CLK ADDR2 VSS addr_q2 VDD VSS input_register
xreg_addr3 CLK ADDR3 VSS addr_q3 VDD VSS input_register
xreg_data0 CLK DATA0 VSS data_q0 VDD VSS input_register
xreg_data1 CLK DATA1 VSS data_q1 VDD VSS input_register
xreg_data2 CLK DATA2 VSS data_q2 VDD VSS input_register
xreg_data3 CLK DATA3 VSS data_q3 VDD VSS input_register
xreg_data4 CLK DATA4 VSS data_q4 VDD VSS input_register
xreg_data5 CLK DATA5 VSS data_q5 VDD VSS input_register
xreg_data6 CLK DATA6 VSS data_q6 VDD VSS input_register
xreg_data7 CLK DATA7 VSS data_q7 VDD VSS input_register
xreg_data8 CLK DATA8 VSS data_q8 VDD VSS input_register
xreg_data9 CLK DATA9 VSS data_q9 VDD VSS input_register
xreg_data10 CLK DATA10 VSS data_q10 VDD VSS input_register
xreg_data11 CLK DATA11 VSS data_q11 VDD VSS input_register
xreg_data12 CLK DATA12 VSS data_q12 VDD VSS input_register
xreg_data13 CLK DATA13 VSS data_q13 VDD VSS input_register
xreg_data14 CLK DATA14 VSS data_q14 VDD VSS input_register
xreg_data15 CLK DATA15 VSS data_q15 VDD VSS input_register
xreg_care0 CLK CARE0 VSS care_q0 VDD VSS input_register
xreg_care1 CLK CARE1 VSS care_q1 VDD VSS input_register
xreg_care2 CLK CARE2 VSS care_q2 VDD VSS input_register
xreg_care3 CLK CARE3 VSS care_q3 VDD VSS input_register
xreg_care4 CLK CARE4 VSS care_q4 VDD VSS input_register
xreg_care5 CLK CARE5 VSS care_q5 VDD VSS input_register
xreg_care6 CLK CARE6 VSS care_q6 VDD VSS input_register
xreg_care7 CLK CARE7 VSS care_q7 VDD VSS input_register
xreg_care8 CLK CARE8 VSS care_q8 VDD VSS input_register
xreg_care9 CLK CARE9 VSS care_q9 VDD VSS input_register
xreg_care10 CLK CARE10 VSS care_q10 VDD VSS input_register
xreg_care11 CLK CARE11 VSS care_q11 VDD VSS input_register
xreg_care12 CLK CARE12 VSS care_q12 VDD VSS input_register
xreg_care13 CLK CARE13 VSS care_q13 VDD VSS input_register
xreg_care14 CLK CARE14 VSS care_q14 VDD VSS input_register
xreg_care15 CLK CARE15 VSS care_q15 VDD VSS input_register

* write path
xdecoder addr_q0 addr_q1 addr_q2 addr_q3 we_q CLK wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS row_decoder
xwrite0 data_q0 care_q0 we_q bla0 blab0 blb0 blbb0 VDD VSS write_driver
xwrite1 data_q1 care_q1 we_q bla1 blab1 blb1 blbb1 VDD VSS write_driver
xwrite2 data_q2 care_q2 we_q bla2 blab2 blb2 blbb2 VDD VSS write_driver
xwrite3 data_q3 care_q3 we_q bla3 blab3 blb3 blbb3 VDD VSS write_driver
xwrite4 data_q4 care_q4 we_q bla4 blab4 blb4 blbb4 VDD VSS write_driver
xwrite5 data_q5 care_q5 we_q bla5 blab5 blb5 blbb5 VDD VSS write_driver
xwrite6 data_q6 care_q6 we_q bla6 blab6 blb6 blbb6 VDD VSS write_driver
xwrite7 data_q7 care_q7 we_q bla7 blab7 blb7 blbb7 VDD VSS write_driver
xwrite8 data_q8 care_q8 we_q bla8 blab8 blb8 blbb8 VDD VSS write_driver
xwrite9 data_q9 care_q9 we_q bla9 blab9 blb9 blbb9 VDD VSS write_driver
xwrite10 data_q10 care_q10 we_q bla10 blab10 blb10 blbb10 VDD VSS write_driver
xwrite11 data_q11 care_q11 we_q bla11 blab11 blb11 blbb11 VDD VSS write_driver
xwrite12 data_q12 care_q12 we_q bla12 blab12 blb12 blbb12 VDD VSS write_driver
xwrite13 data_q13 care_q13 we_q bla13 blab13 blb13 blbb13 VDD VSS write_driver
xwrite14 data_q14 care_q14 we_q bla14 blab14 blb14 blbb14 VDD VSS write_driver
xwrite15 data_q15 care_q15 we_q bla15 blab15 blb15 blbb15 VDD VSS write_driver

* search lines
xsearch0 data_q0 care_q0 slen sl0 slb0 VDD VSS sl_driver
xsearch1 data_q1 care_q1 slen sl1 slb1 VDD VSS sl_driver
xsearch2 data_q2 care_q2 slen sl2 slb2 VDD VSS sl_driver
xsearch3 data_q3 care_q3 slen sl3 slb3 VDD VSS sl_driver
xsearch4 data_q4 care_q4 slen sl4 slb4 VDD VSS sl_driver
xsearch5 data_q5 care_q5 slen sl5 slb5 VDD VSS sl_driver
xsearch6 data_q6 care_q6 slen sl6 slb6 VDD VSS sl_driver
xsearch7 data_q7 care_q7 slen sl7 slb7 VDD VSS sl_driver
xsearch8 data_q8 care_q8 slen sl8 slb8 VDD VSS sl_driver
xsearch9 data_q9 care_q9 slen sl9 slb9 VDD VSS sl_driver
xsearch10 data_q10 care_q10 slen sl10 slb10 VDD VSS sl_driver
xsearch11 data_q11 care_q11 slen sl11 slb11 VDD VSS sl_driver
xsearch12 data_q12 care_q12 slen sl12 slb12 VDD VSS sl_driver
xsearch13 data_q13 care_q13 slen sl13 slb13 VDD VSS sl_driver
xsearch14 data_q14 care_q14 slen sl14 slb14 VDD VSS sl_driver
xsearch15 data_q15 care_q15 slen sl15 slb15 VDD VSS sl_driver
xsearch_dummy VDD VDD slen dsl dslb_unused VDD VSS sl_driver
xdummy dsl dsl_far VDD VSS dummy_column

* timing
xpulse CLK SE PD dsl_far vbsn slen saen mlrst pre excb strb VALID VDD VDDA VSS pulse_gen

* array
xarray VDD VSS wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bla0 blab0 blb0 blbb0 bla1 blab1 blb1 blbb1 bla2 blab2 blb2 blbb2 bla3 blab3 blb3 blbb3 bla4 blab4 blb4 blbb4 bla5 blab5 blb5 blbb5 bla6 blab6 blb6 blbb6 bla7 blab7 blb7 blbb7 bla8 blab8 blb8 blbb8 bla9 blab9 blb9 blbb9 bla10 blab10 blb10 blbb10 bla11 blab11 blb11 blbb11 bla12 blab12 blb12 blbb12 bla13 blab13 blb13 blbb13 bla14 blab14 blb14 blbb14 bla15 blab15 blb15 blbb15
+ sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 tcam_array

* sensing
xsense ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15
+ mlrst pre excb PD BIAS0 BIAS1 vbsn
+ sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15 VDDA VSS sa_array

* flags
xflag0 sout0 strb MATCH0 VDD VSS output_latch
xflag1 sout1 strb MATCH1 VDD VSS output_latch
xflag2 sout2 strb MATCH2 VDD VSS output_latch
xflag3 sout3 strb MATCH3 VDD VSS output_latch
xflag4 sout4 strb MATCH4 VDD VSS output_latch
xflag5 sout5 strb MATCH5 VDD VSS output_latch
xflag6 sout6 strb MATCH6 VDD VSS output_latch
xflag7 sout7 strb MATCH7 VDD VSS output_latch
xflag8 sout8 strb MATCH8 VDD VSS output_latch
xflag9 sout9 strb MATCH9 VDD VSS output_latch
xflag10 sout10 strb MATCH10 VDD VSS output_latch
xflag11 sout11 strb MATCH11 VDD VSS output_latch
xflag12 sout12 strb MATCH12 VDD VSS output_latch
xflag13 sout13 strb MATCH13 VDD VSS output_latch
xflag14 sout14 strb MATCH14 VDD VSS output_latch
xflag15 sout15 strb MATCH15 VDD VSS output_latch

.ends wolmatchline
