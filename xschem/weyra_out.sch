v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {15 uA} 520 -110 0 0 0.25 0.25 {layer=8}
T {gm_out about 200 uS, non-dominant pole well above the unity-gain frequency at ff_hot} 470 140 0 0 0.25 0.25 {layer=8}
T {Cm2, 2 pF} 220 25 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 1165 140 0 0 0.25 0.25 {layer=8}
T {weyra_out} 60 -300 0 0 0.6 0.6 {}
C {devices/iopin.sym} 60 -200 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} 60 200 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} 100 100 0 1 {name=p3 lab=x sim_pinnumber=3}
C {devices/opin.sym} 1260 0 0 0 {name=p4 lab=out sim_pinnumber=4}
C {devices/ipin.sym} 100 -100 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 30 2 1 {name=C1
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X}
C {devices/capa.sym} 1150 100 0 0 {name=Cwire_out
value=20f
m=1}
N 60 -200 420 -200 {lab=vdd}
N 420 -200 450 -200 {lab=vdd}
N 450 -200 1260 -200 {lab=vdd}
N 420 -130 420 -200 {lab=vdd}
N 420 -100 450 -100 {lab=vdd}
N 450 -100 450 -200 {lab=vdd}
N 100 -100 380 -100 {lab=vbp}
N 100 100 300 100 {lab=x}
N 300 100 380 100 {lab=x}
N 300 60 300 100 {lab=x}
N 300 0 420 0 {lab=out}
N 420 -70 420 0 {lab=out}
N 420 70 420 0 {lab=out}
N 420 0 1150 0 {lab=out}
N 1150 0 1260 0 {lab=out}
N 1150 70 1150 0 {lab=out}
N 420 130 420 200 {lab=vss}
N 420 100 450 100 {lab=vss}
N 450 100 450 200 {lab=vss}
N 1150 130 1150 200 {lab=vss}
N 60 200 420 200 {lab=vss}
N 420 200 450 200 {lab=vss}
N 450 200 1150 200 {lab=vss}
N 1150 200 1260 200 {lab=vss}
