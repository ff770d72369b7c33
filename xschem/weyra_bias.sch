v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench current, 1 uA} 310 -210 0 0 0.25 0.25 {layer=8}
T {1 uA into the vbn diode} 610 -210 0 0 0.25 0.25 {layer=8}
T {unit nmos density of the fold sinks} 610 190 0 0 0.25 0.25 {layer=8}
T {0.5 uA, same density as XM0} 1010 -210 0 0 0.25 0.25 {layer=8}
T {0.5 uA} 1010 190 0 0 0.25 0.25 {layer=8}
T {0.25 uA} 1360 -210 0 0 0.25 0.25 {layer=8}
T {weak inversion, about 0.45 V} 1360 190 0 0 0.25 0.25 {layer=8}
T {0.125 uA} 1710 -210 0 0 0.25 0.25 {layer=8}
T {low threshold, about 0.25 V} 1710 190 0 0 0.25 0.25 {layer=8}
T {0.5 uA into the cascode reference} 2530 -210 0 0 0.25 0.25 {layer=8}
T {sets k near 0.7 V} 2530 190 0 0 0.25 0.25 {layer=8}
T {quarter density of the gm1 cascodes, lifts vcp over its sink} 2910 -50 0 0 0.25 0.25 {layer=8}
T {0.25 uA from vsk, weak inversion} 2910 190 0 0 0.25 0.25 {layer=8}
T {0.5 uA} 3470 -210 0 0 0.25 0.25 {layer=8}
T {strong inversion, about 0.85 V} 3470 190 0 0 0.25 0.25 {layer=8}
T {0.25 uA, same as M5} 2060 -210 0 0 0.25 0.25 {layer=8}
T {replica of the vcm diode, off the restore load} 2060 190 0 0 0.25 0.25 {layer=8}
T {weyra_bias} 40 -420 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -300 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} 40 300 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} 80 -60 0 1 {name=p3 lab=ibias sim_pinnumber=3}
C {devices/opin.sym} 980 0 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {devices/opin.sym} 580 0 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/opin.sym} 2880 60 0 0 {name=p6 lab=vcp sim_pinnumber=6}
C {devices/opin.sym} 3440 0 0 0 {name=p7 lab=vcn sim_pinnumber=7}
C {devices/opin.sym} 1330 0 0 0 {name=p8 lab=vcm sim_pinnumber=8}
C {devices/opin.sym} 1680 0 0 0 {name=p9 lab=vsh sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M0
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M1
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2
W=2
L=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M4
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -200 0 0 {name=M5
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=M6
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M7
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=M8
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -200 0 0 {name=M9
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 200 0 0 {name=M10
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -40 0 0 {name=M11
W=5.72
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M12
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -200 0 0 {name=M13
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 200 0 0 {name=M14
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=M15
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 200 0 0 {name=M16
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N 40 -300 3700 -300 {lab=vdd}
N 40 300 3700 300 {lab=vss}
N 220 -230 220 -300 {lab=vdd}
N 220 -200 240 -200 {lab=vdd}
N 240 -200 240 -300 {lab=vdd}
N 520 -230 520 -300 {lab=vdd}
N 520 -200 540 -200 {lab=vdd}
N 540 -200 540 -300 {lab=vdd}
N 920 -230 920 -300 {lab=vdd}
N 920 -200 940 -200 {lab=vdd}
N 940 -200 940 -300 {lab=vdd}
N 1270 -230 1270 -300 {lab=vdd}
N 1270 -200 1290 -200 {lab=vdd}
N 1290 -200 1290 -300 {lab=vdd}
N 1620 -230 1620 -300 {lab=vdd}
N 1620 -200 1640 -200 {lab=vdd}
N 1640 -200 1640 -300 {lab=vdd}
N 1970 -230 1970 -300 {lab=vdd}
N 1970 -200 1990 -200 {lab=vdd}
N 1990 -200 1990 -300 {lab=vdd}
N 2440 -230 2440 -300 {lab=vdd}
N 2440 -200 2460 -200 {lab=vdd}
N 2460 -200 2460 -300 {lab=vdd}
N 3380 -230 3380 -300 {lab=vdd}
N 3380 -200 3400 -200 {lab=vdd}
N 3400 -200 3400 -300 {lab=vdd}
N 520 230 520 300 {lab=vss}
N 520 200 540 200 {lab=vss}
N 540 200 540 300 {lab=vss}
N 920 230 920 300 {lab=vss}
N 920 200 940 200 {lab=vss}
N 940 200 940 300 {lab=vss}
N 1270 230 1270 300 {lab=vss}
N 1270 200 1290 200 {lab=vss}
N 1290 200 1290 300 {lab=vss}
N 1620 230 1620 300 {lab=vss}
N 1620 200 1640 200 {lab=vss}
N 1640 200 1640 300 {lab=vss}
N 1970 230 1970 300 {lab=vss}
N 1970 200 1990 200 {lab=vss}
N 1990 200 1990 300 {lab=vss}
N 2440 230 2440 300 {lab=vss}
N 2440 200 2460 200 {lab=vss}
N 2460 200 2460 300 {lab=vss}
N 2820 230 2820 300 {lab=vss}
N 2820 200 2840 200 {lab=vss}
N 2840 200 2840 300 {lab=vss}
N 3380 230 3380 300 {lab=vss}
N 3380 200 3400 200 {lab=vss}
N 3400 200 3400 300 {lab=vss}
N 220 -170 220 -60 {lab=ibias}
N 80 -60 220 -60 {lab=ibias}
N 180 -200 160 -200 {lab=ibias}
N 160 -200 160 -130 {lab=ibias}
N 160 -130 220 -130 {lab=ibias}
N 220 -130 460 -130 {lab=ibias}
N 480 -200 460 -200 {lab=ibias}
N 460 -200 460 -130 {lab=ibias}
N 520 -170 520 170 {lab=vbn}
N 520 0 580 0 {lab=vbn}
N 480 200 460 200 {lab=vbn}
N 460 200 460 130 {lab=vbn}
N 460 130 520 130 {lab=vbn}
N 520 130 860 130 {lab=vbn}
N 880 200 860 200 {lab=vbn}
N 860 200 860 130 {lab=vbn}
N 920 -170 920 170 {lab=vbp}
N 920 0 980 0 {lab=vbp}
N 880 -200 860 -200 {lab=vbp}
N 860 -200 860 -130 {lab=vbp}
N 860 -130 920 -130 {lab=vbp}
N 920 -130 3320 -130 {lab=vbp}
N 1230 -200 1210 -200 {lab=vbp}
N 1210 -200 1210 -130 {lab=vbp}
N 1580 -200 1560 -200 {lab=vbp}
N 1560 -200 1560 -130 {lab=vbp}
N 1930 -200 1910 -200 {lab=vbp}
N 1910 -200 1910 -130 {lab=vbp}
N 2400 -200 2380 -200 {lab=vbp}
N 2380 -200 2380 -130 {lab=vbp}
N 3340 -200 3320 -200 {lab=vbp}
N 3320 -200 3320 -130 {lab=vbp}
N 1270 -170 1270 170 {lab=vcm}
N 1270 0 1330 0 {lab=vcm}
N 1230 200 1210 200 {lab=vcm}
N 1210 200 1210 130 {lab=vcm}
N 1210 130 1270 130 {lab=vcm}
N 1620 -170 1620 170 {lab=vsh}
N 1620 0 1680 0 {lab=vsh}
N 1580 200 1560 200 {lab=vsh}
N 1560 200 1560 130 {lab=vsh}
N 1560 130 1620 130 {lab=vsh}
N 1970 -170 1970 170 {lab=vsk}
N 1970 0 2010 0 {lab=vsk}
N 1930 200 1910 200 {lab=vsk}
N 1910 200 1910 130 {lab=vsk}
N 1910 130 1970 130 {lab=vsk}
N 1970 100 2760 100 {lab=vsk}
N 2780 200 2760 200 {lab=vsk}
N 2760 200 2760 100 {lab=vsk}
N 2440 -170 2440 170 {lab=k}
N 2440 0 2480 0 {lab=k}
N 2400 200 2380 200 {lab=k}
N 2380 200 2380 130 {lab=k}
N 2380 130 2440 130 {lab=k}
N 2440 -100 2820 -100 {lab=k}
N 2820 -100 2820 -70 {lab=k}
N 2820 -40 2850 -40 {lab=k}
N 2850 -40 2850 -100 {lab=k}
N 2820 -100 2850 -100 {lab=k}
N 2820 -10 2820 170 {lab=vcp}
N 2780 -40 2760 -40 {lab=vcp}
N 2760 -40 2760 20 {lab=vcp}
N 2760 20 2820 20 {lab=vcp}
N 2820 60 2880 60 {lab=vcp}
N 3380 -170 3380 170 {lab=vcn}
N 3380 0 3440 0 {lab=vcn}
N 3340 200 3320 200 {lab=vcn}
N 3320 200 3320 130 {lab=vcn}
N 3320 130 3380 130 {lab=vcn}
C {devices/lab_pin.sym} 2010 0 0 1 {name=l1 lab=vsk}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l2 lab=k}
