v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cm1, 20 pF sets the unity-gain frequency with gm1} -60 90 0 0 0.25 0.25 {layer=8}
T {matches Cm1 on the other side} 280 90 0 0 0.25 0.25 {layer=8}
T {2 uA, gm2 high against the fold noise} 620 90 0 0 0.25 0.25 {layer=8}
T {lvt for tail room at vcm, 400 um2 for V1} 960 90 0 0 0.25 0.25 {layer=8}
T {fold sinks 1.5 uA, long for flicker, 1 um fingers as in vbn} 1640 90 0 0 0.25 0.25 {layer=8}
T {fold cascodes} 280 410 0 0 0.25 0.25 {layer=8}
T {long mirror, low gm for V1 and little channel-length modulation} 960 410 0 0 0.25 0.25 {layer=8}
T {refresh drives} 1640 410 0 0 0.25 0.25 {layer=8}
T {refresh, charge on chop1} 1640 1050 0 0 0.25 0.25 {layer=8}
T {share on chop2} 280 1370 0 0 0.25 0.25 {layer=8}
T {50 fF, 2.5 nS leak per side} 960 1370 0 0 0.25 0.25 {layer=8}
T {reset clamp} 1640 1370 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 280 1690 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 620 1690 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 960 1690 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 1300 1690 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 1640 1690 0 0 0.25 0.25 {layer=8}
T {weyra_gm2} -340 -160 0 0 0.6 0.6 {}
N 0 -30 0 -50 {lab=n1_n}
N 0 30 0 50 {lab=out}
N 340 -30 340 -50 {lab=n1_p}
N 340 30 340 50 {lab=vss}
N 700 30 700 50 {lab=tail}
N 660 0 640 0 {lab=vbp}
N 700 -30 700 -50 {lab=vdd}
N 700 0 820 0 {lab=vdd}
N 1040 30 1040 50 {lab=f_p}
N 1000 0 980 0 {lab=n1_p}
N 1040 -30 1040 -50 {lab=tail}
N 1040 0 1160 0 {lab=tail}
N 1380 30 1380 50 {lab=f_n}
N 1340 0 1320 0 {lab=n1_n}
N 1380 -30 1380 -50 {lab=tail}
N 1380 0 1500 0 {lab=tail}
N 1720 -30 1720 -50 {lab=f_p}
N 1680 0 1660 0 {lab=vbn}
N 1720 30 1720 50 {lab=vss}
N 1720 0 1840 0 {lab=vss}
N 20 290 20 270 {lab=f_n}
N -20 320 -40 320 {lab=vbn}
N 20 350 20 370 {lab=vss}
N 20 320 140 320 {lab=vss}
N 360 290 360 270 {lab=x}
N 320 320 300 320 {lab=vcn}
N 360 350 360 370 {lab=f_p}
N 360 320 480 320 {lab=vss}
N 700 290 700 270 {lab=y}
N 660 320 640 320 {lab=vcn}
N 700 350 700 370 {lab=f_n}
N 700 320 820 320 {lab=vss}
N 1040 350 1040 370 {lab=y}
N 1000 320 980 320 {lab=y}
N 1040 290 1040 270 {lab=vdd}
N 1040 320 1160 320 {lab=vdd}
N 1380 350 1380 370 {lab=x}
N 1340 320 1320 320 {lab=y}
N 1380 290 1380 270 {lab=vdd}
N 1380 320 1500 320 {lab=vdd}
N 1720 350 1720 370 {lab=c1_n}
N 1680 320 1660 320 {lab=chop1}
N 1720 290 1720 270 {lab=vdd}
N 1720 320 1840 320 {lab=vdd}
N 20 610 20 590 {lab=c1_n}
N -20 640 -40 640 {lab=chop1}
N 20 670 20 690 {lab=vss}
N 20 640 140 640 {lab=vss}
N 360 670 360 690 {lab=c1_on}
N 320 640 300 640 {lab=c1_n}
N 360 610 360 590 {lab=vdd}
N 360 640 480 640 {lab=vdd}
N 700 610 700 590 {lab=c1_on}
N 660 640 640 640 {lab=c1_n}
N 700 670 700 690 {lab=vss}
N 700 640 820 640 {lab=vss}
N 1040 670 1040 690 {lab=c2_n}
N 1000 640 980 640 {lab=chop2}
N 1040 610 1040 590 {lab=vdd}
N 1040 640 1160 640 {lab=vdd}
N 1380 610 1380 590 {lab=c2_n}
N 1340 640 1320 640 {lab=chop2}
N 1380 670 1380 690 {lab=vss}
N 1380 640 1500 640 {lab=vss}
N 1720 670 1720 690 {lab=c2_on}
N 1680 640 1660 640 {lab=c2_n}
N 1720 610 1720 590 {lab=vdd}
N 1720 640 1840 640 {lab=vdd}
N 20 930 20 910 {lab=c2_on}
N -20 960 -40 960 {lab=c2_n}
N 20 990 20 1010 {lab=vss}
N 20 960 140 960 {lab=vss}
N 360 990 360 1010 {lab=cl_n}
N 320 960 300 960 {lab=clear}
N 360 930 360 910 {lab=vdd}
N 360 960 480 960 {lab=vdd}
N 700 930 700 910 {lab=cl_n}
N 660 960 640 960 {lab=clear}
N 700 990 700 1010 {lab=vss}
N 700 960 820 960 {lab=vss}
N 1040 990 1040 1010 {lab=cl_on}
N 1000 960 980 960 {lab=cl_n}
N 1040 930 1040 910 {lab=vdd}
N 1040 960 1160 960 {lab=vdd}
N 1380 930 1380 910 {lab=cl_on}
N 1340 960 1320 960 {lab=cl_n}
N 1380 990 1380 1010 {lab=vss}
N 1380 960 1500 960 {lab=vss}
N 1720 930 1720 910 {lab=r_p}
N 1680 960 1660 960 {lab=c1_on}
N 1720 990 1720 1010 {lab=vcm}
N 1720 960 1840 960 {lab=vss}
N 20 1250 20 1230 {lab=r_n}
N -20 1280 -40 1280 {lab=c1_on}
N 20 1310 20 1330 {lab=vcm}
N 20 1280 140 1280 {lab=vss}
N 360 1250 360 1230 {lab=r_p}
N 320 1280 300 1280 {lab=c2_on}
N 360 1310 360 1330 {lab=n1_p}
N 360 1280 480 1280 {lab=vss}
N 700 1250 700 1230 {lab=r_n}
N 660 1280 640 1280 {lab=c2_on}
N 700 1310 700 1330 {lab=n1_n}
N 700 1280 820 1280 {lab=vss}
N 1020 1250 1020 1230 {lab=r_p}
N 1020 1310 1020 1330 {lab=vss}
N 1360 1250 1360 1230 {lab=r_n}
N 1360 1310 1360 1330 {lab=vss}
N 1720 1250 1720 1230 {lab=n1_p}
N 1680 1280 1660 1280 {lab=cl_on}
N 1720 1310 1720 1330 {lab=vcm}
N 1720 1280 1840 1280 {lab=vss}
N 20 1570 20 1550 {lab=n1_n}
N -20 1600 -40 1600 {lab=cl_on}
N 20 1630 20 1650 {lab=vcm}
N 20 1600 140 1600 {lab=vss}
N 340 1570 340 1550 {lab=n1_p}
N 340 1630 340 1650 {lab=vss}
N 680 1570 680 1550 {lab=n1_n}
N 680 1630 680 1650 {lab=vss}
N 1020 1570 1020 1550 {lab=f_p}
N 1020 1630 1020 1650 {lab=vss}
N 1360 1570 1360 1550 {lab=f_n}
N 1360 1630 1360 1650 {lab=vss}
N 1700 1570 1700 1550 {lab=x}
N 1700 1630 1700 1650 {lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=n1_p sim_pinnumber=3}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=n1_n sim_pinnumber=4}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=f_p sim_pinnumber=5}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=f_n sim_pinnumber=6}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=x sim_pinnumber=7}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=out sim_pinnumber=8}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=chop1 sim_pinnumber=9}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=chop2 sim_pinnumber=10}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=clear sim_pinnumber=11}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=vbp sim_pinnumber=12}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=vbn sim_pinnumber=13}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=vcn sim_pinnumber=14}
C {devices/opin.sym} -300 560 0 0 {name=p15 lab=vcm sim_pinnumber=15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W=100
L=100
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C2
model=cap_mim_m3_1
W=100
L=100
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=M1
W=16
L=4
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=M2
W=40
L=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=M3
W=40
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4
W=3
L=16
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M5
W=3
L=16
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=M6
W=4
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=M7
W=4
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 320 0 0 {name=M8
W=2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 320 0 0 {name=M9
W=2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 320 0 0 {name=M10
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M11
W=0.5
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 340 640 0 0 {name=M12
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 680 640 0 0 {name=M13
W=0.5
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 640 0 0 {name=M14
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 640 0 0 {name=M15
W=0.5
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 640 0 0 {name=M16
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M17
W=0.5
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 340 960 0 0 {name=M18
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 680 960 0 0 {name=M19
W=0.5
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 960 0 0 {name=M20
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 960 0 0 {name=M21
W=0.5
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=M22
W=0.5
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M23
W=0.5
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 340 1280 0 0 {name=M24
W=0.5
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 680 1280 0 0 {name=M25
W=0.5
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1280 0 0 {name=C3
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1280 0 0 {name=C4
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1280 0 0 {name=M26
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M27
W=1
L=0.15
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
C {devices/capa.sym} 340 1600 0 0 {name=Cwire_n1_p
value=20f
m=1}
C {devices/capa.sym} 680 1600 0 0 {name=Cwire_n1_n
value=20f
m=1}
C {devices/capa.sym} 1020 1600 0 0 {name=Cwire_f_p
value=5f
m=1}
C {devices/capa.sym} 1360 1600 0 0 {name=Cwire_f_n
value=5f
m=1}
C {devices/capa.sym} 1700 1600 0 0 {name=Cwire_x
value=5f
m=1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=n1_n}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l3 lab=n1_p}
C {devices/lab_pin.sym} 340 50 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 700 50 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l9 lab=f_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=n1_p}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l13 lab=f_n}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=n1_n}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l16 lab=tail}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l17 lab=f_p}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=f_n}
C {devices/lab_pin.sym} -40 320 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 140 320 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 360 270 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 300 320 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 360 370 0 1 {name=l27 lab=f_p}
C {devices/lab_pin.sym} 480 320 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 700 270 0 1 {name=l29 lab=y}
C {devices/lab_pin.sym} 640 320 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 700 370 0 1 {name=l31 lab=f_n}
C {devices/lab_pin.sym} 820 320 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 980 320 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1160 320 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l41 lab=c1_n}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l42 lab=chop1}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 20 590 0 1 {name=l45 lab=c1_n}
C {devices/lab_pin.sym} -40 640 0 0 {name=l46 lab=chop1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 140 640 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 360 690 0 1 {name=l49 lab=c1_on}
C {devices/lab_pin.sym} 300 640 0 0 {name=l50 lab=c1_n}
C {devices/lab_pin.sym} 360 590 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 480 640 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 700 590 0 1 {name=l53 lab=c1_on}
C {devices/lab_pin.sym} 640 640 0 0 {name=l54 lab=c1_n}
C {devices/lab_pin.sym} 700 690 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 640 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l57 lab=c2_n}
C {devices/lab_pin.sym} 980 640 0 0 {name=l58 lab=chop2}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1160 640 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l61 lab=c2_n}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l62 lab=chop2}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1500 640 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l65 lab=c2_on}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l66 lab=c2_n}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 20 910 0 1 {name=l69 lab=c2_on}
C {devices/lab_pin.sym} -40 960 0 0 {name=l70 lab=c2_n}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 140 960 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l73 lab=cl_n}
C {devices/lab_pin.sym} 300 960 0 0 {name=l74 lab=clear}
C {devices/lab_pin.sym} 360 910 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 480 960 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 700 910 0 1 {name=l77 lab=cl_n}
C {devices/lab_pin.sym} 640 960 0 0 {name=l78 lab=clear}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 960 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l81 lab=cl_on}
C {devices/lab_pin.sym} 980 960 0 0 {name=l82 lab=cl_n}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l85 lab=cl_on}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l86 lab=cl_n}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1720 910 0 1 {name=l89 lab=r_p}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l90 lab=c1_on}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l91 lab=vcm}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l93 lab=r_n}
C {devices/lab_pin.sym} -40 1280 0 0 {name=l94 lab=c1_on}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l95 lab=vcm}
C {devices/lab_pin.sym} 140 1280 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l97 lab=r_p}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l98 lab=c2_on}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l99 lab=n1_p}
C {devices/lab_pin.sym} 480 1280 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l101 lab=r_n}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l102 lab=c2_on}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l103 lab=n1_n}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l105 lab=r_p}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1360 1230 0 1 {name=l107 lab=r_n}
C {devices/lab_pin.sym} 1360 1330 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l109 lab=n1_p}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l110 lab=cl_on}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 1840 1280 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l113 lab=n1_n}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l114 lab=cl_on}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l115 lab=vcm}
C {devices/lab_pin.sym} 140 1600 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 340 1550 0 1 {name=l117 lab=n1_p}
C {devices/lab_pin.sym} 340 1650 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 680 1550 0 1 {name=l119 lab=n1_n}
C {devices/lab_pin.sym} 680 1650 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l121 lab=f_p}
C {devices/lab_pin.sym} 1020 1650 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1360 1550 0 1 {name=l123 lab=f_n}
C {devices/lab_pin.sym} 1360 1650 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l125 lab=x}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l126 lab=vss}
