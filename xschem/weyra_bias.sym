v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
L 4 80 0 100 0 {}
T {vdd} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 80 20 100 20 {}
T {vss} 75 16 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 80 40 100 40 {}
T {ibias} 75 36 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ibias dir=inout sim_pinnumber=3}
L 4 80 60 100 60 {}
T {vbp} 75 56 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vbp dir=out sim_pinnumber=4}
L 4 80 80 100 80 {}
T {vbn} 75 76 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vbn dir=out sim_pinnumber=5}
L 4 80 100 100 100 {}
T {vcp} 75 96 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vcp dir=out sim_pinnumber=6}
L 4 80 120 100 120 {}
T {vcn} 75 116 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vcn dir=out sim_pinnumber=7}
L 4 80 140 100 140 {}
T {vcm} 75 136 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vcm dir=out sim_pinnumber=8}
L 4 80 160 100 160 {}
T {vsh} 75 156 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vsh dir=out sim_pinnumber=9}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 185 0 0 0.2 0.2 {}
