v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=A}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=B}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=SL}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=SLB}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=ML}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=VSS}
T {compare stacks} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l76 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 20 630 0 1 {name=l77 sig_type=std_logic lab=stack_a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l78 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 600 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {data side on ml, l sets one stack near 8.8 kohm at tt} 90 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M2 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l82 sig_type=std_logic lab=stack_a}
C {devices/lab_pin.sym} 20 730 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l84 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 20 700 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {l sets one stack near 8.8 kohm at tt} 90 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M3 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l88 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 420 630 0 1 {name=l89 sig_type=std_logic lab=stack_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l90 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 600 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M4 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l94 sig_type=std_logic lab=stack_b}
C {devices/lab_pin.sym} 420 730 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 700 0 0 {name=l96 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 420 700 0 1 {name=l97 sig_type=std_logic lab=VSS}
