v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 uA} 450 -150 0 0 0.25 0.25 {layer=8}
T {gm_ff near gm1 Cm2 / Cm1} 260 40 0 0 0.25 0.25 {layer=8}
T {weyra_gmff} 40 -340 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -220 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} 40 200 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} 80 0 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/ipin.sym} 600 0 0 1 {name=p4 lab=inn sim_pinnumber=4}
C {devices/iopin.sym} 680 120 0 0 {name=p5 lab=f_p sim_pinnumber=5}
C {devices/iopin.sym} 680 80 0 0 {name=p6 lab=f_n sim_pinnumber=6}
C {devices/ipin.sym} 120 -140 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {sky130_fd_pr/pfet_01v8.sym} 320 -140 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
W=20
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
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 1 {name=M3
W=20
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
N 40 -220 340 -220 {lab=vdd}
N 340 -220 370 -220 {lab=vdd}
N 370 -220 680 -220 {lab=vdd}
N 340 -170 340 -220 {lab=vdd}
N 340 -140 370 -140 {lab=vdd}
N 370 -140 370 -220 {lab=vdd}
N 120 -140 300 -140 {lab=vbp}
N 340 -110 340 -60 {lab=tail}
N 220 -60 250 -60 {lab=tail}
N 250 -60 340 -60 {lab=tail}
N 340 -60 430 -60 {lab=tail}
N 430 -60 460 -60 {lab=tail}
N 220 -30 220 -60 {lab=tail}
N 220 0 250 0 {lab=tail}
N 250 0 250 -60 {lab=tail}
N 460 -30 460 -60 {lab=tail}
N 460 0 430 0 {lab=tail}
N 430 0 430 -60 {lab=tail}
N 80 0 180 0 {lab=inp}
N 500 0 600 0 {lab=inn}
N 220 30 220 120 {lab=f_p}
N 220 120 680 120 {lab=f_p}
N 460 30 460 80 {lab=f_n}
N 460 80 680 80 {lab=f_n}
N 40 200 680 200 {lab=vss}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l1 lab=tail}
