v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VGP dir=inout}
T {VGP} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VGN dir=inout}
T {VGN} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VDUMP1 dir=inout}
T {VDUMP1} 95 34 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=P_DUMP dir=in}
T {P_DUMP} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=P_ONE dir=in}
T {P_ONE} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=P_ZERO dir=in}
T {P_ZERO} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=N_DUMP dir=in}
T {N_DUMP} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=N_ONE dir=in}
T {N_ONE} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=N_ZERO dir=in}
T {N_ZERO} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=SOURCE_GATE dir=in}
T {SOURCE_GATE} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=SOURCE_CASCODE dir=in}
T {SOURCE_CASCODE} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=SINK_GATE dir=in}
T {SINK_GATE} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=SINK_CASCODE dir=in}
T {SINK_CASCODE} -95 174 0 0 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout}
T {VDD} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
T {VSS} 95 74 0 1 0.15 0.15 {}
T {@symname} -60 210 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
