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
L 4 100 -20 100 300 {}
L 4 100 300 -100 300 {}
L 4 -100 300 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IN dir=inout}
L 4 -120 40 -100 40 {}
T {IN} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SUM_IN dir=inout}
L 4 -120 60 -100 60 {}
T {SUM_IN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SUM_FB dir=inout}
L 4 -120 80 -100 80 {}
T {SUM_FB} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VB dir=inout}
L 4 -120 100 -100 100 {}
T {VB} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=INP dir=inout}
L 4 -120 120 -100 120 {}
T {INP} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=INN dir=inout}
L 4 -120 140 -100 140 {}
T {INN} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=GATE dir=inout}
L 4 -120 160 -100 160 {}
T {GATE} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=P1 dir=inout}
L 4 -120 180 -100 180 {}
T {P1} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=P1A dir=inout}
L 4 -120 200 -100 200 {}
T {P1A} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=P2 dir=inout}
L 4 -120 220 -100 220 {}
T {P2} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=JOIN dir=inout}
L 4 -120 240 -100 240 {}
T {JOIN} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=PD dir=inout}
L 4 -120 260 -100 260 {}
T {PD} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=HI dir=inout}
L 4 -120 280 -100 280 {}
T {HI} -95 274 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 305 0 0 0.2 0.2 {}
