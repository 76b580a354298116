v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with its loop closed outside, NA to NAG, so that the bias bench can break it} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=NA}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 lab=NA}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {beta multiplier unit, same as M1} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB2A L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 380 0 2 0 {name=l6 lab=NAG}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=NR}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {K = 4, units drawn apart} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MB2B L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 380 150 2 0 {name=l10 lab=NAG}
C {devices/lab_pin.sym} 420 180 0 0 {name=l11 lab=NR}
C {devices/lab_pin.sym} 420 150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB2C L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l13 lab=NB}
C {devices/lab_pin.sym} 380 300 2 0 {name=l14 lab=NAG}
C {devices/lab_pin.sym} 420 330 0 0 {name=l15 lab=NR}
C {devices/lab_pin.sym} 420 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MB2D L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 380 450 2 0 {name=l18 lab=NAG}
C {devices/lab_pin.sym} 420 480 0 0 {name=l19 lab=NR}
C {devices/lab_pin.sym} 420 450 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} -20 -200 2 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l23 lab=NA}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l24 lab=VDDA}
T {1:1 mirror, short to keep the loop node light: start-up settles in tens of ns} 50 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 380 -200 2 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l27 lab=NB}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MR1 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=NR}
C {devices/lab_pin.sym} 780 0 2 0 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=R1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=VSS}
T {replica of four compare stacks in series} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MR2 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l33 lab=R1}
C {devices/lab_pin.sym} 780 150 2 0 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 820 180 0 0 {name=l35 lab=R2}
C {devices/lab_pin.sym} 820 150 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MR3 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l37 lab=R2}
C {devices/lab_pin.sym} 780 300 2 0 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 820 330 0 0 {name=l39 lab=R3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MR4 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l41 lab=R3}
C {devices/lab_pin.sym} 780 450 2 0 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} 820 480 0 0 {name=l43 lab=R4}
C {devices/lab_pin.sym} 820 450 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MR5 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l45 lab=R4}
C {devices/lab_pin.sym} 780 600 2 0 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 820 630 0 0 {name=l47 lab=R5}
C {devices/lab_pin.sym} 820 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MR6 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l49 lab=R5}
C {devices/lab_pin.sym} 780 750 2 0 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} 820 780 0 0 {name=l51 lab=R6}
C {devices/lab_pin.sym} 820 750 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MR7 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l53 lab=R6}
C {devices/lab_pin.sym} 780 900 2 0 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 820 930 0 0 {name=l55 lab=R7}
C {devices/lab_pin.sym} 820 900 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MR8 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l57 lab=R7}
C {devices/lab_pin.sym} 780 1050 2 0 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l61 lab=SU}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l62 lab=NA}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l64 lab=VSS}
T {start-up sense, turns the kick off as NA rises} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l65 lab=SP}
C {devices/lab_pin.sym} 1180 -200 2 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l67 lab=SU}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l68 lab=VDDA}
T {long: about 1 uA once started} 1250 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 1180 -350 2 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l71 lab=SP}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MS4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 1180 150 2 0 {name=l74 lab=SU}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l76 lab=VSS}
T {start-up kick} 1250 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l77 lab=NA}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l80 lab=VSS}
T {power-down clamps} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 1580 -200 2 0 {name=l82 lab=PDB}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l83 lab=NB}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l85 lab=SU}
C {devices/lab_pin.sym} 1580 150 2 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l89 lab=VGREF}
C {devices/lab_pin.sym} 1580 300 2 0 {name=l90 lab=PD}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MD5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l93 lab=VBSN}
C {devices/lab_pin.sym} 1580 450 2 0 {name=l94 lab=PD}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=MD6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 1580 -350 2 0 {name=l98 lab=PDB}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l99 lab=VBFEED}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MD9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 1580 -500 2 0 {name=l102 lab=PDB}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l103 lab=NB2}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -650 0 0 {name=MD10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1580 -650 2 0 {name=l106 lab=PDB}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l107 lab=VBFOL}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MD7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 1980 -200 2 0 {name=l110 lab=PD}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l111 lab=PDB}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l112 lab=VDDA}
T {pd inverter} 2050 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MD8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l113 lab=PDB}
C {devices/lab_pin.sym} 1980 0 2 0 {name=l114 lab=PD}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN1 L=1 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l117 lab=NB2}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l118 lab=NA}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l120 lab=VSS}
T {buffers the loop: 2 I_B into the leg gate line} 2050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MN2 L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 1980 100 2 0 {name=l122 lab=NB2}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l123 lab=NB2}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l124 lab=VDDA}
T {leg unit W 1 L 1 carries I_B/2} 2050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MG1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 2380 -200 2 0 {name=l126 lab=NB2}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l127 lab=LG1}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l128 lab=VDDA}
T {VGREF legs: code 00 = 4 legs = 2 I_B} 2450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MG2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 2780 -200 2 0 {name=l130 lab=NB2}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l131 lab=LG2}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MG3 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 3180 -200 2 0 {name=l134 lab=NB2}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l135 lab=LG3}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MG4 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 3580 -200 2 0 {name=l138 lab=NB2}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l139 lab=LG4}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l140 lab=VDDA}
T {off for code 01} 3650 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MG5 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -230 0 0 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 3980 -200 2 0 {name=l142 lab=NB2}
C {devices/lab_pin.sym} 4020 -170 0 0 {name=l143 lab=LG5}
C {devices/lab_pin.sym} 4020 -200 0 0 {name=l144 lab=VDDA}
T {on for code 1x} 4050 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=MG6 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -230 0 0 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 4380 -200 2 0 {name=l146 lab=NB2}
C {devices/lab_pin.sym} 4420 -170 0 0 {name=l147 lab=LG6}
C {devices/lab_pin.sym} 4420 -200 0 0 {name=l148 lab=VDDA}
T {on for code 11} 4450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MW1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l149 lab=LG1}
C {devices/lab_pin.sym} 2380 0 2 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l151 lab=VGREF}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l152 lab=VDDA}
T {leg switches, always-on ones for symmetry} 2450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MW2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l153 lab=LG2}
C {devices/lab_pin.sym} 2780 0 2 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l155 lab=VGREF}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MW3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l157 lab=LG3}
C {devices/lab_pin.sym} 3180 0 2 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l159 lab=VGREF}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MW4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l161 lab=LG4}
C {devices/lab_pin.sym} 3580 0 2 0 {name=l162 lab=G4}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l163 lab=VGREF}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MW5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l165 lab=LG5}
C {devices/lab_pin.sym} 3980 0 2 0 {name=l166 lab=B1N}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l167 lab=VGREF}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MW6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l169 lab=LG6}
C {devices/lab_pin.sym} 4380 0 2 0 {name=l170 lab=G6}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l171 lab=VGREF}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MRF L=1 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l173 lab=VGREF}
C {devices/lab_pin.sym} 2380 200 2 0 {name=l174 lab=VGREF}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l176 lab=VSS}
T {two M1 units at 2 I_B: VGREF sets M1 at the bias's current density} 2450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MF1 L=2 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l177 lab=VBFEED}
C {devices/lab_pin.sym} 3180 200 2 0 {name=l178 lab=VGREF}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l180 lab=VSS}
T {longer than M1: about half its current} 3250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MF2 L=1 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l181 lab=VDDA}
C {devices/lab_pin.sym} 3180 400 2 0 {name=l182 lab=VBFEED}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l183 lab=VBFEED}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l184 lab=VDDA}
T {two feed units: IFEED about half of M1's rest current} 3250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MH1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l185 lab=VBFOL}
C {devices/lab_pin.sym} 2780 400 2 0 {name=l186 lab=NA}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l188 lab=VSS}
T {follower current, I_B} 2850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MH2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} 2780 600 2 0 {name=l190 lab=VBFOL}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l191 lab=VBFOL}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l192 lab=VDDA}
T {same as M5} 2850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MT1 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 0 {name=l193 lab=VDDA}
C {devices/lab_pin.sym} 3580 400 2 0 {name=l194 lab=NB2}
C {devices/lab_pin.sym} 3620 430 0 0 {name=l195 lab=VBSN}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l196 lab=VDDA}
T {strobe chain starving current, I_B} 3650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MT2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l197 lab=VBSN}
C {devices/lab_pin.sym} 3580 600 2 0 {name=l198 lab=VBSN}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -230 0 0 {name=l201 lab=VDDA}
C {devices/lab_pin.sym} 4780 -200 2 0 {name=l202 lab=BIAS0}
C {devices/lab_pin.sym} 4820 -170 0 0 {name=l203 lab=B0N}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l204 lab=VDDA}
T {code decode} 4850 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l205 lab=B0N}
C {devices/lab_pin.sym} 4780 0 2 0 {name=l206 lab=BIAS0}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -200 0 0 {name=MK3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -230 0 0 {name=l209 lab=VDDA}
C {devices/lab_pin.sym} 5180 -200 2 0 {name=l210 lab=BIAS1}
C {devices/lab_pin.sym} 5220 -170 0 0 {name=l211 lab=B1N}
C {devices/lab_pin.sym} 5220 -200 0 0 {name=l212 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MK4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l213 lab=B1N}
C {devices/lab_pin.sym} 5180 0 2 0 {name=l214 lab=BIAS1}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -350 0 0 {name=MK5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -380 0 0 {name=l217 lab=VDDA}
C {devices/lab_pin.sym} 5580 -350 2 0 {name=l218 lab=B0N}
C {devices/lab_pin.sym} 5620 -320 0 0 {name=l219 lab=K1}
C {devices/lab_pin.sym} 5620 -350 0 0 {name=l220 lab=VDDA}
T {G4 = BIAS0 and not BIAS1} 5650 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -200 0 0 {name=MK6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -230 0 0 {name=l221 lab=K1}
C {devices/lab_pin.sym} 5580 -200 2 0 {name=l222 lab=BIAS1}
C {devices/lab_pin.sym} 5620 -170 0 0 {name=l223 lab=G4}
C {devices/lab_pin.sym} 5620 -200 0 0 {name=l224 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=MK7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l225 lab=G4}
C {devices/lab_pin.sym} 5580 0 2 0 {name=l226 lab=B0N}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 150 0 0 {name=MK8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 120 0 0 {name=l229 lab=G4}
C {devices/lab_pin.sym} 5580 150 2 0 {name=l230 lab=BIAS1}
C {devices/lab_pin.sym} 5620 180 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 5620 150 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -200 0 0 {name=MK9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -230 0 0 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} 5980 -200 2 0 {name=l234 lab=BIAS0}
C {devices/lab_pin.sym} 6020 -170 0 0 {name=l235 lab=G6}
C {devices/lab_pin.sym} 6020 -200 0 0 {name=l236 lab=VDDA}
T {G6 = not (BIAS0 and BIAS1)} 6050 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -200 0 0 {name=MK10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -230 0 0 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} 6380 -200 2 0 {name=l238 lab=BIAS1}
C {devices/lab_pin.sym} 6420 -170 0 0 {name=l239 lab=G6}
C {devices/lab_pin.sym} 6420 -200 0 0 {name=l240 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=MK11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l241 lab=G6}
C {devices/lab_pin.sym} 5980 0 2 0 {name=l242 lab=BIAS0}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l243 lab=K2}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 150 0 0 {name=MK12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 120 0 0 {name=l245 lab=K2}
C {devices/lab_pin.sym} 5980 150 2 0 {name=l246 lab=BIAS1}
C {devices/lab_pin.sym} 6020 180 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 6020 150 0 0 {name=l248 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=BIAS0}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=BIAS1}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=NA}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=NAG}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=VGREF}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=VBFEED}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=VBFOL}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=VBSN}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
