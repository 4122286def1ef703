v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 300 {}
T {@symname} -60 310 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=CKI dir=in}
T {CKI} -95 44 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=SNS_P dir=in}
T {SNS_P} -95 64 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=SNS_N dir=in}
T {SNS_N} -95 84 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=TH_P dir=in}
T {TH_P} -95 104 0 0 0.15 0.15 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=TH_N dir=in}
T {TH_N} -95 124 0 0 0.15 0.15 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=TRIM_G dir=in}
T {TRIM_G} -95 144 0 0 0.15 0.15 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=TRIM3 dir=in}
T {TRIM3} -95 164 0 0 0.15 0.15 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=TRIM2 dir=in}
T {TRIM2} -95 184 0 0 0.15 0.15 {}
L 7 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=TRIM1 dir=in}
T {TRIM1} -95 204 0 0 0.15 0.15 {}
L 7 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=TRIM0 dir=in}
T {TRIM0} -95 224 0 0 0.15 0.15 {}
L 7 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=CAL dir=in}
T {CAL} -95 244 0 0 0.15 0.15 {}
L 7 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=IBIAS dir=inout}
T {IBIAS} -95 264 0 0 0.15 0.15 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=LAT_P dir=out}
T {LAT_P} 55 4 0 0 0.15 0.15 {}
L 7 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=LAT_N dir=out}
T {LAT_N} 55 24 0 0 0.15 0.15 {}
