v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
T {clock inverse} 440 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 40 0 0 {name=l1 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 10 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 70 0 1 {name=l3 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 520 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 170 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 140 0 1 {name=l6 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 520 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {clock true} 940 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 40 0 0 {name=l9 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l11 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives four gates} 1130 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 170 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l13 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l14 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {master pass} 1440 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l17 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l18 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l19 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 170 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l21 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l23 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MB = not M} 1940 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l25 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l27 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 170 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l29 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l30 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {master keeper} 2440 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 40 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 40 0 0 {name=l33 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2520 10 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l35 sig_type=std_logic lab=M_MB_pc}
C {devices/lab_pin.sym} 2520 40 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 170 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 170 0 0 {name=l37 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 2520 140 0 1 {name=l38 sig_type=std_logic lab=M_MB_pc}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l39 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l41 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l42 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l43 sig_type=std_logic lab=M_MB_nc}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 430 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 430 0 0 {name=l45 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l46 sig_type=std_logic lab=M_MB_nc}
C {devices/lab_pin.sym} 2520 460 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {slave pass} 2940 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 40 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l49 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l50 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l51 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 170 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 170 0 0 {name=l53 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 3020 140 0 1 {name=l54 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l55 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {SB = not S} 3440 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 40 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l57 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3520 10 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l59 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3520 40 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 170 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 170 0 0 {name=l61 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l62 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {slave keeper} 3940 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 40 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 40 0 0 {name=l65 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 4020 10 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l67 sig_type=std_logic lab=S_SB_pc}
C {devices/lab_pin.sym} 4020 40 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 170 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 170 0 0 {name=l69 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 4020 140 0 1 {name=l70 sig_type=std_logic lab=S_SB_pc}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l71 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l73 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l74 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l75 sig_type=std_logic lab=S_SB_nc}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 430 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 430 0 0 {name=l77 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l78 sig_type=std_logic lab=S_SB_nc}
C {devices/lab_pin.sym} 4020 460 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {match output} 4440 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 40 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 40 0 0 {name=l81 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 4520 10 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 70 0 1 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 4520 40 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {flip-flop input plus 10 fF} 4630 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 170 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 170 0 0 {name=l85 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 4520 140 0 1 {name=l86 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l88 sig_type=std_logic lab=VSS}
