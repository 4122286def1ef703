v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 80 {}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=CLK dir=in}
T {CLK} -95 44 0 0 0.15 0.15 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=CKI dir=out}
T {CKI} 55 4 0 0 0.15 0.15 {}
