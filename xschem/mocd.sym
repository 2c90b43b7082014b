v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=IN dir=inout}
L 4 -120 -110 -100 -110 {}
T {IN} -95 -117 0 0 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=KEEP dir=inout}
L 4 100 -110 120 -110 {}
T {KEEP} 95 -117 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=LOSS dir=inout}
L 4 100 -90 120 -90 {}
T {LOSS} 95 -97 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=REPLICA_LOSS dir=inout}
L 4 100 -70 120 -70 {}
T {REPLICA_LOSS} 95 -77 0 1 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=B0 dir=in}
L 4 -120 -90 -100 -90 {}
T {B0} -95 -97 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=B1 dir=in}
L 4 -120 -70 -100 -70 {}
T {B1} -95 -77 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=B2 dir=in}
L 4 -120 -50 -100 -50 {}
T {B2} -95 -57 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=B3 dir=in}
L 4 -120 -30 -100 -30 {}
T {B3} -95 -37 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=B4 dir=in}
L 4 -120 -10 -100 -10 {}
T {B4} -95 -17 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=B5 dir=in}
L 4 -120 10 -100 10 {}
T {B5} -95 3 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=HI dir=in}
L 4 -120 30 -100 30 {}
T {HI} -95 23 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=PB dir=in}
L 4 -120 50 -100 50 {}
T {PB} -95 43 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=PC dir=in}
L 4 -120 70 -100 70 {}
T {PC} -95 63 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=VDD dir=inout}
L 4 -120 90 -100 90 {}
T {VDD} -95 83 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=VSS dir=inout}
L 4 -120 110 -100 110 {}
T {VSS} -95 103 0 0 0.2 0.2 {}
T {@symname} -100 -160 0 0 0.25 0.25 {}
T {@name} -100 135 0 0 0.25 0.25 {}
