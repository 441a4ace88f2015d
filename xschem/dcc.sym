v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 140 -60 140 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
T {vdd} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {vss} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ref_in dir=in}
T {ref_in} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=lengthen[5:0] dir=in}
T {lengthen[5:0]} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=shorten[5:0] dir=in}
T {shorten[5:0]} -55 84 0 0 0.2 0.2 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=ref_dc dir=out}
T {ref_dc} 55 104 0 1 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.3 0.3 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
