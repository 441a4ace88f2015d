v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
T {vdd} 5 -110 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 120 0 100 {}
T {vss} 5 95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 30 -80 30 {}
T {short} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=short dir=in}
L 4 -100 60 -80 60 {}
T {trim[5:0]} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim[5:0] dir=in}
L 4 80 0 100 0 {}
T {early} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=early dir=out}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
