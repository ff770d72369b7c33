v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {15 uA} -60 90 0 0 0.25 0.25 {layer=8}
T {gm_out about 200 uS, non-dominant pole well above the unity-gain frequency at ff_hot} 280 90 0 0 0.25 0.25 {layer=8}
T {Cm2, 2 pF} 620 90 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 960 90 0 0 0.25 0.25 {layer=8}
T {weyra_out} -340 -160 0 0 0.6 0.6 {}
N 20 30 20 50 {lab=out}
N -20 0 -40 0 {lab=vbp}
N 20 -30 20 -50 {lab=vdd}
N 20 0 140 0 {lab=vdd}
N 360 -30 360 -50 {lab=out}
N 320 0 300 0 {lab=x}
N 360 30 360 50 {lab=vss}
N 360 0 480 0 {lab=vss}
N 680 -30 680 -50 {lab=x}
N 680 30 680 50 {lab=out}
N 1020 -30 1020 -50 {lab=out}
N 1020 30 1020 50 {lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=x sim_pinnumber=3}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=out sim_pinnumber=4}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=120
L=4
nf=30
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
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2
W=15
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=C1
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X}
C {devices/capa.sym} 1020 0 0 0 {name=Cwire_out
value=20f
m=1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 360 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 680 50 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l12 lab=vss}
