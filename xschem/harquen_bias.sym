v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
T {VREF} -95 -6 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBP dir=out}
T {VBP} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VBN dir=out}
T {VBN} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VDUMP1 dir=inout}
T {VDUMP1} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=SOURCE_GATE dir=out}
T {SOURCE_GATE} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=SOURCE_CASCODE dir=out}
T {SOURCE_CASCODE} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=SINK_GATE dir=out}
T {SINK_GATE} 95 94 0 1 0.15 0.15 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=SINK_CASCODE dir=out}
T {SINK_CASCODE} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=VDD dir=inout}
T {VDD} 95 134 0 1 0.15 0.15 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=VSS dir=inout}
T {VSS} 95 154 0 1 0.15 0.15 {}
T {@symname} -60 190 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
