v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 uA} -60 90 0 0 0.25 0.25 {layer=8}
T {gm_ff near gm1 Cm2 / Cm1} 280 90 0 0 0.25 0.25 {layer=8}
T {weyra_gmff} -340 -160 0 0 0.6 0.6 {}
N 20 30 20 50 {lab=tail}
N -20 0 -40 0 {lab=vbp}
N 20 -30 20 -50 {lab=vdd}
N 20 0 140 0 {lab=vdd}
N 360 30 360 50 {lab=f_p}
N 320 0 300 0 {lab=inp}
N 360 -30 360 -50 {lab=tail}
N 360 0 480 0 {lab=tail}
N 700 30 700 50 {lab=f_n}
N 660 0 640 0 {lab=inn}
N 700 -30 700 -50 {lab=tail}
N 700 0 820 0 {lab=tail}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=f_p sim_pinnumber=5}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=f_n sim_pinnumber=6}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 360 50 0 1 {name=l5 lab=f_p}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=tail}
C {devices/lab_pin.sym} 700 50 0 1 {name=l9 lab=f_n}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=tail}
