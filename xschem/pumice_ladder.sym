v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 120 {}
T {@symname} -60 130 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VREF dir=inout}
T {VREF} -95 44 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=THR1 dir=in}
T {THR1} -95 64 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=THR0 dir=in}
T {THR0} -95 84 0 0 0.15 0.15 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=TH_P dir=out}
T {TH_P} 55 4 0 0 0.15 0.15 {}
L 7 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=TH_N dir=out}
T {TH_N} 55 24 0 0 0.15 0.15 {}
L 7 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=TRIM_G dir=out}
T {TRIM_G} 55 44 0 0 0.15 0.15 {}
