v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=CLK}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=BLK}
C {devices/opin.sym} -400 -480 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=VSS}
T {local clock inversion} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {one stage keeps clock-to-q short} 90 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l8 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {input gating} 800 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l16 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l21 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l23 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l28 sig_type=std_logic lab=gate_1}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l29 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {drives master pass gate only} 1490 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l33 sig_type=std_logic lab=gate_1}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l34 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l35 sig_type=std_logic lab=BLK}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l39 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l41 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l45 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l47 sig_type=std_logic lab=BLK}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {master, open while clk is low} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l52 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l53 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l54 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {input pass gate} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l58 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l59 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l60 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l65 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l66 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {drives slave pass gate} 890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l70 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l72 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M13 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l77 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l78 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {keeper, weaker than input path} 1490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l82 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l84 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l88 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l89 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l90 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {keeper pass gate} 2090 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l94 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l95 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l96 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {slave, open while clk is high} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l101 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l102 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 300 0 0 {name=l103 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {slave pass gate, sets clock-to-q} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l107 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 320 330 0 1 {name=l108 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l109 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 320 300 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M19 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l114 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 300 0 0 {name=l115 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 820 300 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {drives decoder or driver inputs and 10 fF wire} 890 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l119 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 430 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l121 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 820 400 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M21 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l126 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l127 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {keeper, weaker than slave pass gate} 1490 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l131 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l133 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l137 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l138 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l139 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l143 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l144 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l145 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l146 sig_type=std_logic lab=VDD}
