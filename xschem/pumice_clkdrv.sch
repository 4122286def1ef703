v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CKI carries about 30 fF of tail switch and precharge gates,
so the second stage is about four times the first.} 440 -260 0 0 0.3 0.3 {}
T {twice the nfet, equal edges} 40 -45 0 0 0.2 0.2 {}
T {small load on the kit buffer} 40 30 0 0 0.2 0.2 {}
T {twice the nfet} 560 -45 0 0 0.2 0.2 {}
T {taper of four} 560 30 0 0 0.2 0.2 {}
T {wire load, estimate} 320 100 0 0 0.2 0.2 {}
T {wire load, estimate} 840 100 0 0 0.2 0.2 {}
N -200 -160 20 -160 {lab=VDD}
N 20 -160 160 -160 {lab=VDD}
N 160 -160 540 -160 {lab=VDD}
N 540 -160 680 -160 {lab=VDD}
N -200 160 20 160 {lab=VSS}
N 20 160 160 160 {lab=VSS}
N 160 160 300 160 {lab=VSS}
N 300 160 540 160 {lab=VSS}
N 540 160 680 160 {lab=VSS}
N 680 160 820 160 {lab=VSS}
N -200 0 -60 0 {lab=CLK}
N -60 -80 -20 -80 {lab=CLK}
N -60 -80 -60 0 {lab=CLK}
N -60 0 -60 80 {lab=CLK}
N -60 80 -20 80 {lab=CLK}
N 20 -160 20 -110 {lab=VDD}
N 20 -80 160 -80 {lab=VDD}
N 160 -80 160 -160 {lab=VDD}
N 20 -50 20 0 {lab=CLK_B}
N 20 0 20 50 {lab=CLK_B}
N 20 80 160 80 {lab=VSS}
N 160 80 160 160 {lab=VSS}
N 20 110 20 160 {lab=VSS}
N 20 0 300 0 {lab=CLK_B}
N 300 0 460 0 {lab=CLK_B}
N 300 0 300 30 {lab=CLK_B}
N 300 90 300 160 {lab=VSS}
N 460 -80 500 -80 {lab=CLK_B}
N 460 -80 460 0 {lab=CLK_B}
N 460 0 460 80 {lab=CLK_B}
N 460 80 500 80 {lab=CLK_B}
N 540 -160 540 -110 {lab=VDD}
N 540 -80 680 -80 {lab=VDD}
N 680 -80 680 -160 {lab=VDD}
N 540 -50 540 0 {lab=CKI}
N 540 0 540 50 {lab=CKI}
N 540 80 680 80 {lab=VSS}
N 680 80 680 160 {lab=VSS}
N 540 110 540 160 {lab=VSS}
N 540 0 820 0 {lab=CKI}
N 820 0 960 0 {lab=CKI}
N 820 0 820 30 {lab=CKI}
N 820 90 820 160 {lab=VSS}
C {devices/iopin.sym} -200 -160 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 160 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 960 0 0 0 {name=p3 lab=CKI}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP_FIRST W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN_FIRST W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -80 0 0 {name=MP_SECOND W=8.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=MN_SECOND W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 300 60 0 0 {name=CWIRE_CLK_B value=2f m=1}
C {devices/capa.sym} 820 60 0 0 {name=CWIRE_CKI value=8f m=1}
C {devices/lab_wire.sym} 220 0 0 0 {name=l1 lab=CLK_B}
