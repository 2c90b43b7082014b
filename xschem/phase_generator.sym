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
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout}
L 4 -120 -40 -100 -40 {}
T {VDD} -95 -47 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
T {VSS} -95 -27 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 4 -120 0 -100 0 {}
T {CLK} -95 -7 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PREPARE dir=in}
L 4 -120 20 -100 20 {}
T {PREPARE} -95 13 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RUN dir=in}
L 4 -120 40 -100 40 {}
T {RUN} -95 33 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=P1 dir=out}
L 4 100 -40 120 -40 {}
T {P1} 95 -47 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=P1A dir=out}
L 4 100 -20 120 -20 {}
T {P1A} 95 -27 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=P2 dir=out}
L 4 100 0 120 0 {}
T {P2} 95 -7 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=P2A dir=out}
L 4 100 20 120 20 {}
T {P2A} 95 13 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=JOIN dir=out}
L 4 100 40 120 40 {}
T {JOIN} 95 33 0 1 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.25 0.25 {}
T {@name} -100 65 0 0 0.25 0.25 {}
