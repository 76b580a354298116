v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=D}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=C}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=WE}
C {devices/opin.sym} -400 -480 0 0 {name=p3 lab=BLA}
C {devices/opin.sym} -400 -440 0 0 {name=p4 lab=BLAB}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=BLB}
C {devices/opin.sym} -400 -360 0 0 {name=p6 lab=BLBB}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=VSS}
T {data inversion} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l4 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {small, sets d input load} 90 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l8 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {write enable buffer} 800 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l16 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l17 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {small, 16 drivers share the we register} 890 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l21 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l23 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l28 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l29 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {drives four output gates} 1490 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l33 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l35 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {bit-line a pair} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l41 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l42 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l47 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l48 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l52 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l53 sig_type=std_logic lab=na_1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l54 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l58 sig_type=std_logic lab=na_1}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l60 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l65 sig_type=std_logic lab=BLA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l66 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {drives 16 cells and wire} 890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l71 sig_type=std_logic lab=BLA}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l72 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l76 sig_type=std_logic lab=BLA}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l77 sig_type=std_logic lab=bla_1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l78 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l82 sig_type=std_logic lab=bla_1}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l84 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l89 sig_type=std_logic lab=BLAB}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l90 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {drives 16 cells and wire, 3-high stack} 1690 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l95 sig_type=std_logic lab=BLAB}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l96 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l101 sig_type=std_logic lab=BLAB}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l102 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l106 sig_type=std_logic lab=BLAB}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l107 sig_type=std_logic lab=blab_1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l108 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M19 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l112 sig_type=std_logic lab=blab_1}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l113 sig_type=std_logic lab=blab_2}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l114 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M20 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l118 sig_type=std_logic lab=blab_2}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l120 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {bit-line b pair} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l126 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l127 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 200 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 230 0 1 {name=l132 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l133 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 200 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l137 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l138 sig_type=std_logic lab=nb_1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l139 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 300 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l143 sig_type=std_logic lab=nb_1}
C {devices/lab_pin.sym} 320 330 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l145 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 300 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 230 0 1 {name=l150 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l151 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 820 200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l156 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l157 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l161 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 820 330 0 1 {name=l162 sig_type=std_logic lab=blb_1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l163 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 820 300 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l167 sig_type=std_logic lab=blb_1}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l169 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l174 sig_type=std_logic lab=BLBB}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l175 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l180 sig_type=std_logic lab=BLBB}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l181 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l186 sig_type=std_logic lab=BLBB}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l187 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l191 sig_type=std_logic lab=BLBB}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l192 sig_type=std_logic lab=blbb_1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l193 sig_type=std_logic lab=WEI}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M33 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l197 sig_type=std_logic lab=blbb_1}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l198 sig_type=std_logic lab=blbb_2}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l199 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M34 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l203 sig_type=std_logic lab=blbb_2}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l205 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l206 sig_type=std_logic lab=VSS}
