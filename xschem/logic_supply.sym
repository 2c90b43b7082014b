v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 200 100 200 {}
L 4 -100 -60 -100 200 {}
L 4 100 -60 100 200 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout}
L 4 -120 -40 -100 -40 {}
T {VDD} -95 -47 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
T {VSS} -95 -27 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
L 4 -120 0 -100 0 {}
T {EN} -95 -7 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=PD dir=out}
L 4 100 -40 120 -40 {}
T {PD} 95 -47 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VDDL dir=out}
L 4 100 -20 120 -20 {}
T {VDDL} 95 -27 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=CLEAR_N dir=out}
L 4 100 0 120 0 {}
T {CLEAR_N} 95 -7 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=PREPARE dir=inout}
L 4 100 20 120 20 {}
T {PREPARE} 95 13 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=RUN dir=inout}
L 4 100 40 120 40 {}
T {RUN} 95 33 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=HI dir=inout}
L 4 100 60 120 60 {}
T {HI} 95 53 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=B0 dir=inout}
L 4 100 80 120 80 {}
T {B0} 95 73 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=B1 dir=inout}
L 4 100 100 120 100 {}
T {B1} 95 93 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=B2 dir=inout}
L 4 100 120 120 120 {}
T {B2} 95 113 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=B3 dir=inout}
L 4 100 140 120 140 {}
T {B3} 95 133 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=B4 dir=inout}
L 4 100 160 120 160 {}
T {B4} 95 153 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=B5 dir=inout}
L 4 100 180 120 180 {}
T {B5} 95 173 0 1 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.25 0.25 {}
T {@name} -100 205 0 0 0.25 0.25 {}
