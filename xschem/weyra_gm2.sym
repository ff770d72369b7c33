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
T {n1_p} 75 36 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=n1_p dir=out sim_pinnumber=3}
L 4 80 60 100 60 {}
T {n1_n} 75 56 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=n1_n dir=out sim_pinnumber=4}
L 4 80 80 100 80 {}
T {f_p} 75 76 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=f_p dir=inout sim_pinnumber=5}
L 4 80 100 100 100 {}
T {f_n} 75 96 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=f_n dir=inout sim_pinnumber=6}
L 4 80 120 100 120 {}
T {x} 75 116 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=x dir=out sim_pinnumber=7}
L 4 80 140 100 140 {}
T {out} 75 136 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=out dir=inout sim_pinnumber=8}
L 4 -100 0 -80 0 {}
T {chop1} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=chop1 dir=in sim_pinnumber=9}
L 4 -100 20 -80 20 {}
T {chop2} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=chop2 dir=in sim_pinnumber=10}
L 4 -100 40 -80 40 {}
T {clear} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clear dir=in sim_pinnumber=11}
L 4 -100 60 -80 60 {}
T {vbp} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in sim_pinnumber=12}
L 4 -100 80 -80 80 {}
T {vbn} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in sim_pinnumber=13}
L 4 -100 100 -80 100 {}
T {vcn} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcn dir=in sim_pinnumber=14}
L 4 80 160 100 160 {}
T {vcm} 75 156 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vcm dir=out sim_pinnumber=15}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 185 0 0 0.2 0.2 {}
