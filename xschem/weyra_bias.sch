v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench current, 1 uA} -60 90 0 0 0.25 0.25 {layer=8}
T {1 uA into the vbn diode} 280 90 0 0 0.25 0.25 {layer=8}
T {unit nmos density of the fold sinks} 620 90 0 0 0.25 0.25 {layer=8}
T {0.5 uA, same density as XM0} 960 90 0 0 0.25 0.25 {layer=8}
T {0.5 uA} 1300 90 0 0 0.25 0.25 {layer=8}
T {0.25 uA} 1640 90 0 0 0.25 0.25 {layer=8}
T {weak inversion, about 0.45 V} -60 410 0 0 0.25 0.25 {layer=8}
T {0.125 uA} 280 410 0 0 0.25 0.25 {layer=8}
T {low threshold, about 0.25 V} 620 410 0 0 0.25 0.25 {layer=8}
T {0.5 uA into the cascode reference} 960 410 0 0 0.25 0.25 {layer=8}
T {sets k near 0.7 V} 1300 410 0 0 0.25 0.25 {layer=8}
T {quarter density of the gm1 cascodes, lifts vcp over its sink} 1640 410 0 0 0.25 0.25 {layer=8}
T {0.25 uA from vsk, weak inversion} -60 730 0 0 0.25 0.25 {layer=8}
T {0.5 uA} 280 730 0 0 0.25 0.25 {layer=8}
T {strong inversion, about 0.85 V} 620 730 0 0 0.25 0.25 {layer=8}
T {0.25 uA, same as M5} 960 730 0 0 0.25 0.25 {layer=8}
T {replica of the vcm diode, off the restore load} 1300 730 0 0 0.25 0.25 {layer=8}
T {weyra_bias} -340 -160 0 0 0.6 0.6 {}
N 20 30 20 50 {lab=ibias}
N -20 0 -40 0 {lab=ibias}
N 20 -30 20 -50 {lab=vdd}
N 20 0 140 0 {lab=vdd}
N 360 30 360 50 {lab=vbn}
N 320 0 300 0 {lab=ibias}
N 360 -30 360 -50 {lab=vdd}
N 360 0 480 0 {lab=vdd}
N 700 -30 700 -50 {lab=vbn}
N 660 0 640 0 {lab=vbn}
N 700 30 700 50 {lab=vss}
N 700 0 820 0 {lab=vss}
N 1040 30 1040 50 {lab=vbp}
N 1000 0 980 0 {lab=vbp}
N 1040 -30 1040 -50 {lab=vdd}
N 1040 0 1160 0 {lab=vdd}
N 1380 -30 1380 -50 {lab=vbp}
N 1340 0 1320 0 {lab=vbn}
N 1380 30 1380 50 {lab=vss}
N 1380 0 1500 0 {lab=vss}
N 1720 30 1720 50 {lab=vcm}
N 1680 0 1660 0 {lab=vbp}
N 1720 -30 1720 -50 {lab=vdd}
N 1720 0 1840 0 {lab=vdd}
N 20 290 20 270 {lab=vcm}
N -20 320 -40 320 {lab=vcm}
N 20 350 20 370 {lab=vss}
N 20 320 140 320 {lab=vss}
N 360 350 360 370 {lab=vsh}
N 320 320 300 320 {lab=vbp}
N 360 290 360 270 {lab=vdd}
N 360 320 480 320 {lab=vdd}
N 700 290 700 270 {lab=vsh}
N 660 320 640 320 {lab=vsh}
N 700 350 700 370 {lab=vss}
N 700 320 820 320 {lab=vss}
N 1040 350 1040 370 {lab=k}
N 1000 320 980 320 {lab=vbp}
N 1040 290 1040 270 {lab=vdd}
N 1040 320 1160 320 {lab=vdd}
N 1380 290 1380 270 {lab=k}
N 1340 320 1320 320 {lab=k}
N 1380 350 1380 370 {lab=vss}
N 1380 320 1500 320 {lab=vss}
N 1720 350 1720 370 {lab=vcp}
N 1680 320 1660 320 {lab=vcp}
N 1720 290 1720 270 {lab=k}
N 1720 320 1840 320 {lab=k}
N 20 610 20 590 {lab=vcp}
N -20 640 -40 640 {lab=vsk}
N 20 670 20 690 {lab=vss}
N 20 640 140 640 {lab=vss}
N 360 670 360 690 {lab=vcn}
N 320 640 300 640 {lab=vbp}
N 360 610 360 590 {lab=vdd}
N 360 640 480 640 {lab=vdd}
N 700 610 700 590 {lab=vcn}
N 660 640 640 640 {lab=vcn}
N 700 670 700 690 {lab=vss}
N 700 640 820 640 {lab=vss}
N 1040 670 1040 690 {lab=vsk}
N 1000 640 980 640 {lab=vbp}
N 1040 610 1040 590 {lab=vdd}
N 1040 640 1160 640 {lab=vdd}
N 1380 610 1380 590 {lab=vsk}
N 1340 640 1320 640 {lab=vsk}
N 1380 670 1380 690 {lab=vss}
N 1380 640 1500 640 {lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=vcp sim_pinnumber=6}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=vcn sim_pinnumber=7}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=vcm sim_pinnumber=8}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=vsh sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0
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
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8.sym} 340 320 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 320 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 320 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 320 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 320 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 340 640 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 680 640 0 0 {name=M14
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 360 50 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 700 50 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vcm}
C {devices/lab_pin.sym} -40 320 0 0 {name=l26 lab=vcm}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 140 320 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 360 370 0 1 {name=l29 lab=vsh}
C {devices/lab_pin.sym} 300 320 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 360 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 480 320 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 700 270 0 1 {name=l33 lab=vsh}
C {devices/lab_pin.sym} 640 320 0 0 {name=l34 lab=vsh}
C {devices/lab_pin.sym} 700 370 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 320 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l37 lab=k}
C {devices/lab_pin.sym} 980 320 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1160 320 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l41 lab=k}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l42 lab=k}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l45 lab=vcp}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l47 lab=k}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l48 lab=k}
C {devices/lab_pin.sym} 20 590 0 1 {name=l49 lab=vcp}
C {devices/lab_pin.sym} -40 640 0 0 {name=l50 lab=vsk}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 140 640 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 360 690 0 1 {name=l53 lab=vcn}
C {devices/lab_pin.sym} 300 640 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 360 590 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 480 640 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 700 590 0 1 {name=l57 lab=vcn}
C {devices/lab_pin.sym} 640 640 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 700 690 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 640 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 640 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 640 0 0 {name=M16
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
C {devices/lab_pin.sym} 1040 690 0 1 {name=l61 lab=vsk}
C {devices/lab_pin.sym} 980 640 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1160 640 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l65 lab=vsk}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l66 lab=vsk}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1500 640 0 1 {name=l68 lab=vss}
