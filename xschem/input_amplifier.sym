v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INP dir=inout}
L 4 -120 40 -100 40 {}
T {INP} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN dir=inout}
L 4 -120 60 -100 60 {}
T {INN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUT dir=inout}
L 4 -120 80 -100 80 {}
T {OUT} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PB dir=inout}
L 4 -120 100 -100 100 {}
T {PB} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PC dir=inout}
L 4 -120 120 -100 120 {}
T {PC} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=NB dir=inout}
L 4 -120 140 -100 140 {}
T {NB} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=NC dir=inout}
L 4 -120 160 -100 160 {}
T {NC} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=PD dir=inout}
L 4 -120 180 -100 180 {}
T {PD} -95 174 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=HI dir=inout}
L 4 -120 200 -100 200 {}
T {HI} -95 194 0 0 0.15 0.15 {}
T {@name} -40 225 0 0 0.2 0.2 {}
