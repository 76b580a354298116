v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=WL}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=BLA}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=BLAB}
C {devices/iopin.sym} -400 -480 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=BLBB}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=A}
C {devices/opin.sym} -400 -360 0 0 {name=p6 lab=AB}
C {devices/opin.sym} -400 -320 0 0 {name=p7 lab=B}
C {devices/opin.sym} -400 -280 0 0 {name=p8 lab=BB}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p10 lab=VSS}
T {latch a} 0 -700 0 0 0.4 0.4 {}
T {latch b} 1600 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {weak long pull-up, lets fs write} 90 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l12 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {pull-down, 2x access} 90 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M3 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l17 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l22 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l24 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M5 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l28 sig_type=std_logic lab=BLA}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l30 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {access, beats pull-up at fs} 90 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M6 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l34 sig_type=std_logic lab=BLAB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l35 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l36 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M7 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l42 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l48 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=M9 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l53 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l54 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l58 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l60 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M11 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l64 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l65 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l66 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M12 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l70 sig_type=std_logic lab=BLBB}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l71 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l72 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l73 sig_type=std_logic lab=VSS}
