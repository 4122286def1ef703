v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A NAND gate's input capacitance depends on the state it holds, which loaded LAT_P and LAT_N
unequally and shifted the next trip point toward the last decision. Two inverters on each side give
the latch outputs the same load in every state. The latch outputs only fall during a decision and
the slow tail of that fall set the delay, so each stage is skewed to switch early on the edge that
carries it. The first pfet is a low-threshold device, which trips the first stage while the winning
output is still near half VDD. The losing output dips to about 80 % of VDD during a decision, and
the first stage must stay clear of that dip at every corner. The second stage trips low, early on
the rising first stage.} -240 -470 0 0 0.25 0.25 {}
T {The latch output drives the device next to the gate output,
because it arrives last on a new decision.} 760 -260 0 0 0.25 0.25 {}
T {lvt, trips near half VDD
0.35 um, the shortest length the kit models} 40 -45 0 0 0.2 0.2 {}
T {resets LAT_B, smallest} 40 25 0 0 0.2 0.2 {}
T {resets SET, smallest} 440 -45 0 0 0.2 0.2 {}
T {pulls SET down on a decision} 440 25 0 0 0.2 0.2 {}
T {rise into inv_2
and the other gate} 840 -45 0 0 0.2 0.2 {}
T {stacked pull-down,
two in series} 840 25 0 0 0.2 0.2 {}
N -240 -160 20 -160 {lab=VDD}
N 20 -160 140 -160 {lab=VDD}
N 140 -160 420 -160 {lab=VDD}
N 420 -160 540 -160 {lab=VDD}
N 540 -160 820 -160 {lab=VDD}
N 820 -160 940 -160 {lab=VDD}
N 940 -160 1060 -160 {lab=VDD}
N 1060 -160 1180 -160 {lab=VDD}
N -240 280 20 280 {lab=VSS}
N 20 280 140 280 {lab=VSS}
N 140 280 420 280 {lab=VSS}
N 420 280 540 280 {lab=VSS}
N 540 280 700 280 {lab=VSS}
N 700 280 820 280 {lab=VSS}
N -240 0 -60 0 {lab=LAT_P}
N -60 -80 -20 -80 {lab=LAT_P}
N -60 -80 -60 0 {lab=LAT_P}
N -60 0 -60 80 {lab=LAT_P}
N -60 80 -20 80 {lab=LAT_P}
N 20 -160 20 -110 {lab=VDD}
N 20 -80 140 -80 {lab=VDD}
N 140 -80 140 -160 {lab=VDD}
N 20 -50 20 0 {lab=LAT_P_B}
N 20 0 20 50 {lab=LAT_P_B}
N 20 80 140 80 {lab=VSS}
N 140 80 140 280 {lab=VSS}
N 20 110 20 280 {lab=VSS}
N 20 0 340 0 {lab=LAT_P_B}
N 340 -80 380 -80 {lab=LAT_P_B}
N 340 -80 340 0 {lab=LAT_P_B}
N 340 0 340 80 {lab=LAT_P_B}
N 340 80 380 80 {lab=LAT_P_B}
N 420 -160 420 -110 {lab=VDD}
N 420 -80 540 -80 {lab=VDD}
N 540 -80 540 -160 {lab=VDD}
N 420 -50 420 0 {lab=SET_P}
N 420 0 420 50 {lab=SET_P}
N 420 80 540 80 {lab=VSS}
N 540 80 540 280 {lab=VSS}
N 420 110 420 280 {lab=VSS}
N 420 0 740 0 {lab=SET_P}
N 740 -80 780 -80 {lab=SET_P}
N 740 -80 740 0 {lab=SET_P}
N 740 0 740 80 {lab=SET_P}
N 740 80 780 80 {lab=SET_P}
N 820 -160 820 -110 {lab=VDD}
N 820 -80 940 -80 {lab=VDD}
N 940 -80 940 -160 {lab=VDD}
N 820 -50 820 0 {lab=Q}
N 820 0 820 50 {lab=Q}
N 820 80 940 80 {lab=VSS}
N 820 110 820 140 {lab=STACK_Q}
N 820 140 820 170 {lab=STACK_Q}
N 820 200 700 200 {lab=VSS}
N 700 200 700 280 {lab=VSS}
N 820 230 820 280 {lab=VSS}
N 1060 -160 1060 -110 {lab=VDD}
N 1060 -80 1180 -80 {lab=VDD}
N 1180 -80 1180 -160 {lab=VDD}
N 1060 -50 1060 0 {lab=Q}
N 820 0 1060 0 {lab=Q}
N 1000 -80 1020 -80 {lab=QB}
N 1000 -80 1000 200 {lab=QB}
N 1000 200 860 200 {lab=QB}
N -240 480 20 480 {lab=VDD}
N 20 480 140 480 {lab=VDD}
N 140 480 420 480 {lab=VDD}
N 420 480 540 480 {lab=VDD}
N 540 480 820 480 {lab=VDD}
N 820 480 940 480 {lab=VDD}
N 940 480 1060 480 {lab=VDD}
N 1060 480 1180 480 {lab=VDD}
N -240 920 20 920 {lab=VSS}
N 20 920 140 920 {lab=VSS}
N 140 920 420 920 {lab=VSS}
N 420 920 540 920 {lab=VSS}
N 540 920 700 920 {lab=VSS}
N 700 920 820 920 {lab=VSS}
N -240 640 -60 640 {lab=LAT_N}
N -60 560 -20 560 {lab=LAT_N}
N -60 560 -60 640 {lab=LAT_N}
N -60 640 -60 720 {lab=LAT_N}
N -60 720 -20 720 {lab=LAT_N}
N 20 480 20 530 {lab=VDD}
N 20 560 140 560 {lab=VDD}
N 140 560 140 480 {lab=VDD}
N 20 590 20 640 {lab=LAT_N_B}
N 20 640 20 690 {lab=LAT_N_B}
N 20 720 140 720 {lab=VSS}
N 140 720 140 920 {lab=VSS}
N 20 750 20 920 {lab=VSS}
N 20 640 340 640 {lab=LAT_N_B}
N 340 560 380 560 {lab=LAT_N_B}
N 340 560 340 640 {lab=LAT_N_B}
N 340 640 340 720 {lab=LAT_N_B}
N 340 720 380 720 {lab=LAT_N_B}
N 420 480 420 530 {lab=VDD}
N 420 560 540 560 {lab=VDD}
N 540 560 540 480 {lab=VDD}
N 420 590 420 640 {lab=SET_N}
N 420 640 420 690 {lab=SET_N}
N 420 720 540 720 {lab=VSS}
N 540 720 540 920 {lab=VSS}
N 420 750 420 920 {lab=VSS}
N 420 640 740 640 {lab=SET_N}
N 740 560 780 560 {lab=SET_N}
N 740 560 740 640 {lab=SET_N}
N 740 640 740 720 {lab=SET_N}
N 740 720 780 720 {lab=SET_N}
N 820 480 820 530 {lab=VDD}
N 820 560 940 560 {lab=VDD}
N 940 560 940 480 {lab=VDD}
N 820 590 820 640 {lab=QB}
N 820 640 820 690 {lab=QB}
N 820 720 940 720 {lab=VSS}
N 820 750 820 780 {lab=STACK_QB}
N 820 780 820 810 {lab=STACK_QB}
N 820 840 700 840 {lab=VSS}
N 700 840 700 920 {lab=VSS}
N 820 870 820 920 {lab=VSS}
N 1060 480 1060 530 {lab=VDD}
N 1060 560 1180 560 {lab=VDD}
N 1180 560 1180 480 {lab=VDD}
N 1060 590 1060 640 {lab=QB}
N 820 640 1060 640 {lab=QB}
N 1000 560 1020 560 {lab=Q}
N 1000 560 1000 840 {lab=Q}
N 1000 840 860 840 {lab=Q}
N 1060 0 1340 0 {lab=Q}
N 1340 0 1500 0 {lab=Q}
N 1340 0 1340 960 {lab=Q}
N 1340 960 1000 960 {lab=Q}
N 1000 200 1000 360 {lab=QB}
N 1000 360 1240 360 {lab=QB}
N 1240 360 1240 640 {lab=QB}
N 1060 640 1240 640 {lab=QB}
N 1240 640 1500 640 {lab=QB}
N 1000 840 1000 960 {lab=Q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP_BUF1_P W=1.68 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN_BUF1_P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP_BUF2_P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN_BUF2_P W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MP_Q_LAT W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -80 0 0 {name=MP_Q_FB W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN_Q_LAT W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 1 {name=MN_Q_FB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 280 0 0 0 {name=l1 lab=LAT_P_B}
C {devices/lab_wire.sym} 680 0 0 0 {name=l2 lab=SET_P}
C {devices/lab_pin.sym} 820 140 0 0 {name=l3 lab=STACK_Q}
C {devices/lab_pin.sym} 940 80 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MP_BUF1_N W=1.68 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN_BUF1_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=MP_BUF2_N W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MN_BUF2_N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=MP_QB_LAT W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 560 0 0 {name=MP_QB_FB W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MN_QB_LAT W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 1 {name=MN_QB_FB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 280 640 0 0 {name=l5 lab=LAT_N_B}
C {devices/lab_wire.sym} 680 640 0 0 {name=l6 lab=SET_N}
C {devices/lab_pin.sym} 820 780 0 0 {name=l7 lab=STACK_QB}
C {devices/lab_pin.sym} 940 720 0 1 {name=l8 lab=VSS}
C {devices/iopin.sym} -240 -160 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -240 280 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -240 0 0 0 {name=p2 lab=LAT_P}
C {devices/ipin.sym} -240 640 0 0 {name=p3 lab=LAT_N}
C {devices/opin.sym} 1500 0 0 0 {name=p4 lab=Q}
C {devices/opin.sym} 1500 640 0 0 {name=p5 lab=QB}
C {devices/lab_pin.sym} -240 480 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -240 920 0 0 {name=l10 lab=VSS}
