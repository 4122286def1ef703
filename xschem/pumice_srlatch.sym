v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 100 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=LAT_P dir=in}
T {LAT_P} -95 44 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=LAT_N dir=in}
T {LAT_N} -95 64 0 0 0.15 0.15 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=Q dir=out}
T {Q} 55 4 0 0 0.15 0.15 {}
L 7 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=QB dir=out}
T {QB} 55 24 0 0 0.15 0.15 {}
