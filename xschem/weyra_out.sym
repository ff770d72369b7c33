v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
L 4 80 0 100 0 {}
T {vdd} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 80 20 100 20 {}
T {vss} 75 16 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 80 40 100 40 {}
T {x} 75 36 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=x dir=out sim_pinnumber=3}
L 4 80 60 100 60 {}
T {out} 75 56 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=out dir=out sim_pinnumber=4}
L 4 -100 0 -80 0 {}
T {vbp} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in sim_pinnumber=5}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 85 0 0 0.2 0.2 {}
