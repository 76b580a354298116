v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower, own n-well tied to LS} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l2 lab=VBFOL}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=LS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {mirrors the bias follower diode: I_B} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M4 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=LS}
C {devices/lab_pin.sym} -20 -150 2 0 {name=l6 lab=ML}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=LS}
T {wide and short: near weak inversion, little gate load on ML} 50 -170 0 0 0.2 0.2 {}
T {coupling into M1, gate reset to VGREF} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=LS}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l10 lab=G}
T {about 20 fF, five times M1's gate: ratio near 0.8} 450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 380 -150 2 0 {name=l12 lab=MLRST}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l13 lab=VGREF}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l14 lab=VSS}
T {small switch: little charge injected into G} 450 -170 0 0 0.2 0.2 {}
T {transconductor, feed and mirror} 800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M8 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l16 lab=VBFEED}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l17 lab=D1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l18 lab=VDDA}
T {IFEED: about half of M1's rest current} 850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l19 lab=D1}
C {devices/lab_pin.sym} 780 -150 2 0 {name=l20 lab=G}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l22 lab=VSS}
T {same size as the bias replica: gm1 = gm(MB1)} 850 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M2 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1180 -300 2 0 {name=l24 lab=D1}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l26 lab=VDDA}
T {small gates keep the mirror pole fast} 1250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M3A L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 1180 -150 2 0 {name=l28 lab=D1}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l29 lab=ML}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l30 lab=VDDA}
T {k = 2, legs drawn apart} 1250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3B L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l32 lab=D1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l33 lab=ML}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l34 lab=VDDA}
T {excitation and line reset} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 L=0.35 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} -20 200 2 0 {name=l40 lab=EXCB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l41 lab=ML}
C {devices/lab_pin.sym} 20 200 0 0 {name=l42 lab=VDDA}
T {about 100 mV on a heavy line in a 0.2 ns pulse} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l43 lab=ML}
C {devices/lab_pin.sym} -20 350 2 0 {name=l44 lab=MLRST}
C {devices/lab_pin.sym} 20 380 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 0 {name=l46 lab=VSS}
T {sinks a matched line's full mirror current at reset} 50 330 0 0 0.2 0.2 {}
T {threshold sensor: copy of M3 against ITH} 400 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M10 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 380 200 2 0 {name=l48 lab=D1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l49 lab=S}
C {devices/lab_pin.sym} 420 200 0 0 {name=l50 lab=VDDA}
T {one more mirror leg} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=M11A L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 0 {name=l51 lab=S}
C {devices/lab_pin.sym} 380 350 2 0 {name=l52 lab=VGREF}
C {devices/lab_pin.sym} 420 380 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 420 350 0 0 {name=l54 lab=VSS}
T {ITH = 1.5 x M1's rest current: about 0.2 V on ML} 450 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M11B L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l55 lab=S}
C {devices/lab_pin.sym} 380 500 2 0 {name=l56 lab=VGREF}
C {devices/lab_pin.sym} 420 530 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 0 {name=l59 lab=S}
C {devices/lab_pin.sym} 780 350 2 0 {name=l60 lab=PRE}
C {devices/lab_pin.sym} 820 380 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 0 {name=l62 lab=VSS}
T {precharge low} 850 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 780 200 2 0 {name=l64 lab=SB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 lab=S}
C {devices/lab_pin.sym} 820 200 0 0 {name=l66 lab=VDDA}
T {weak half-latch feedback} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=M14 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 1180 350 2 0 {name=l68 lab=S}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l69 lab=SB}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l70 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M15 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l71 lab=SB}
C {devices/lab_pin.sym} 1180 500 2 0 {name=l72 lab=S}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l74 lab=VSS}
T {sense inverter} 1250 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 350 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 1580 350 2 0 {name=l76 lab=SB}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l77 lab=SOUT}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l78 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l79 lab=SOUT}
C {devices/lab_pin.sym} 1580 500 2 0 {name=l80 lab=SB}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l82 lab=VSS}
T {output buffer, high = match} 1650 330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=MLRST}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=PRE}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=EXCB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VGREF}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VBFEED}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=VBFOL}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=SOUT}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=VSS}
