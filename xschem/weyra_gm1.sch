v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase latch, set by chop1} -60 90 0 0 0.25 0.25 {layer=8}
T {reset by chop2} 1300 90 0 0 0.25 0.25 {layer=8}
T {break-before-make} 620 410 0 0 0.25 0.25 {layer=8}
T {drives} 1300 730 0 0 0.25 0.25 {layer=8}
T {input chopper, small for charge injection} -60 1370 0 0 0.25 0.25 {layer=8}
T {7 uA, gm1 against the load noise} 620 1690 0 0 0.25 0.25 {layer=8}
T {200 um2 for 0.55 mV sigma, near weak inversion} 960 1690 0 0 0.25 0.25 {layer=8}
T {lvt cascode keeps the pair saturated at vicm 0} 1640 1690 0 0 0.25 0.25 {layer=8}
T {load cascodes} 280 2010 0 0 0.25 0.25 {layer=8}
T {L of 10 for flicker, W/L for saturation at ff_hot} 960 2010 0 0 0.25 0.25 {layer=8}
T {common-mode sense, 0.5 uA} 1640 2010 0 0 0.25 0.25 {layer=8}
T {unit of the loads, one fourteenth of their current} 1640 2330 0 0 0.25 0.25 {layer=8}
T {sense pair, low W/L keeps the crossover below the hold node pole} -60 2330 0 0 0.25 0.25 {layer=8}
T {hold drive} -60 2650 0 0 0.25 0.25 {layer=8}
T {holds the load gates while Cs is away, the loop has no pole to spare then} 1300 2650 0 0 0.25 0.25 {layer=8}
T {dummy takes back the hold switch charge} 1640 2650 0 0 0.25 0.25 {layer=8}
T {0.2 pF, small beside the load gates for the same pole} -60 2970 0 0 0.25 0.25 {layer=8}
T {weyra_gm1} -340 -160 0 0 0.6 0.6 {}
N 20 30 20 50 {lab=qa}
N -20 0 -40 0 {lab=chop2}
N 20 -30 20 -50 {lab=vdd}
N 20 0 140 0 {lab=vdd}
N 360 30 360 50 {lab=qa}
N 320 0 300 0 {lab=qb}
N 360 -30 360 -50 {lab=q}
N 360 0 480 0 {lab=vdd}
N 700 -30 700 -50 {lab=q}
N 660 0 640 0 {lab=chop2}
N 700 30 700 50 {lab=vss}
N 700 0 820 0 {lab=vss}
N 1040 -30 1040 -50 {lab=q}
N 1000 0 980 0 {lab=qb}
N 1040 30 1040 50 {lab=vss}
N 1040 0 1160 0 {lab=vss}
N 1380 30 1380 50 {lab=qc}
N 1340 0 1320 0 {lab=chop1}
N 1380 -30 1380 -50 {lab=vdd}
N 1380 0 1500 0 {lab=vdd}
N 1720 30 1720 50 {lab=qb}
N 1680 0 1660 0 {lab=q}
N 1720 -30 1720 -50 {lab=qc}
N 1720 0 1840 0 {lab=vdd}
N 20 290 20 270 {lab=qb}
N -20 320 -40 320 {lab=chop1}
N 20 350 20 370 {lab=vss}
N 20 320 140 320 {lab=vss}
N 360 290 360 270 {lab=qb}
N 320 320 300 320 {lab=q}
N 360 350 360 370 {lab=vss}
N 360 320 480 320 {lab=vss}
N 700 350 700 370 {lab=pa1}
N 660 320 640 320 {lab=qb}
N 700 290 700 270 {lab=vdd}
N 700 320 820 320 {lab=vdd}
N 1040 350 1040 370 {lab=pa}
N 1000 320 980 320 {lab=pb_d}
N 1040 290 1040 270 {lab=pa1}
N 1040 320 1160 320 {lab=vdd}
N 1380 290 1380 270 {lab=pa}
N 1340 320 1320 320 {lab=qb}
N 1380 350 1380 370 {lab=vss}
N 1380 320 1500 320 {lab=vss}
N 1720 290 1720 270 {lab=pa}
N 1680 320 1660 320 {lab=pb_d}
N 1720 350 1720 370 {lab=vss}
N 1720 320 1840 320 {lab=vss}
N 20 670 20 690 {lab=pb1}
N -20 640 -40 640 {lab=q}
N 20 610 20 590 {lab=vdd}
N 20 640 140 640 {lab=vdd}
N 360 670 360 690 {lab=pb}
N 320 640 300 640 {lab=pa_d}
N 360 610 360 590 {lab=pb1}
N 360 640 480 640 {lab=vdd}
N 700 610 700 590 {lab=pb}
N 660 640 640 640 {lab=q}
N 700 670 700 690 {lab=vss}
N 700 640 820 640 {lab=vss}
N 1040 610 1040 590 {lab=pb}
N 1000 640 980 640 {lab=pa_d}
N 1040 670 1040 690 {lab=vss}
N 1040 640 1160 640 {lab=vss}
N 1380 670 1380 690 {lab=pa_n}
N 1340 640 1320 640 {lab=pa}
N 1380 610 1380 590 {lab=vdd}
N 1380 640 1500 640 {lab=vdd}
N 1720 610 1720 590 {lab=pa_n}
N 1680 640 1660 640 {lab=pa}
N 1720 670 1720 690 {lab=vss}
N 1720 640 1840 640 {lab=vss}
N 20 990 20 1010 {lab=pa_d}
N -20 960 -40 960 {lab=pa_n}
N 20 930 20 910 {lab=vdd}
N 20 960 140 960 {lab=vdd}
N 360 930 360 910 {lab=pa_d}
N 320 960 300 960 {lab=pa_n}
N 360 990 360 1010 {lab=vss}
N 360 960 480 960 {lab=vss}
N 700 990 700 1010 {lab=pb_n}
N 660 960 640 960 {lab=pb}
N 700 930 700 910 {lab=vdd}
N 700 960 820 960 {lab=vdd}
N 1040 930 1040 910 {lab=pb_n}
N 1000 960 980 960 {lab=pb}
N 1040 990 1040 1010 {lab=vss}
N 1040 960 1160 960 {lab=vss}
N 1380 990 1380 1010 {lab=pb_d}
N 1340 960 1320 960 {lab=pb_n}
N 1380 930 1380 910 {lab=vdd}
N 1380 960 1500 960 {lab=vdd}
N 1720 930 1720 910 {lab=pb_d}
N 1680 960 1660 960 {lab=pb_n}
N 1720 990 1720 1010 {lab=vss}
N 1720 960 1840 960 {lab=vss}
N 20 1250 20 1230 {lab=inp}
N -20 1280 -40 1280 {lab=pa_d}
N 20 1310 20 1330 {lab=g_p}
N 20 1280 140 1280 {lab=vss}
N 360 1310 360 1330 {lab=inp}
N 320 1280 300 1280 {lab=pa_n}
N 360 1250 360 1230 {lab=g_p}
N 360 1280 480 1280 {lab=vdd}
N 700 1250 700 1230 {lab=inn}
N 660 1280 640 1280 {lab=pa_d}
N 700 1310 700 1330 {lab=g_n}
N 700 1280 820 1280 {lab=vss}
N 1040 1310 1040 1330 {lab=inn}
N 1000 1280 980 1280 {lab=pa_n}
N 1040 1250 1040 1230 {lab=g_n}
N 1040 1280 1160 1280 {lab=vdd}
N 1380 1250 1380 1230 {lab=inn}
N 1340 1280 1320 1280 {lab=pb_d}
N 1380 1310 1380 1330 {lab=g_p}
N 1380 1280 1500 1280 {lab=vss}
N 1720 1310 1720 1330 {lab=inn}
N 1680 1280 1660 1280 {lab=pb_n}
N 1720 1250 1720 1230 {lab=g_p}
N 1720 1280 1840 1280 {lab=vdd}
N 20 1570 20 1550 {lab=inp}
N -20 1600 -40 1600 {lab=pb_d}
N 20 1630 20 1650 {lab=g_n}
N 20 1600 140 1600 {lab=vss}
N 360 1630 360 1650 {lab=inp}
N 320 1600 300 1600 {lab=pb_n}
N 360 1570 360 1550 {lab=g_n}
N 360 1600 480 1600 {lab=vdd}
N 700 1630 700 1650 {lab=tail}
N 660 1600 640 1600 {lab=vbp}
N 700 1570 700 1550 {lab=vdd}
N 700 1600 820 1600 {lab=vdd}
N 1040 1630 1040 1650 {lab=d_n}
N 1000 1600 980 1600 {lab=g_p}
N 1040 1570 1040 1550 {lab=tail}
N 1040 1600 1160 1600 {lab=tail}
N 1380 1630 1380 1650 {lab=d_p}
N 1340 1600 1320 1600 {lab=g_n}
N 1380 1570 1380 1550 {lab=tail}
N 1380 1600 1500 1600 {lab=tail}
N 1720 1630 1720 1650 {lab=a_n}
N 1680 1600 1660 1600 {lab=vcp}
N 1720 1570 1720 1550 {lab=d_n}
N 1720 1600 1840 1600 {lab=d_n}
N 20 1950 20 1970 {lab=a_p}
N -20 1920 -40 1920 {lab=vcp}
N 20 1890 20 1870 {lab=d_p}
N 20 1920 140 1920 {lab=d_p}
N 360 1890 360 1870 {lab=a_n}
N 320 1920 300 1920 {lab=vcn}
N 360 1950 360 1970 {lab=s_n}
N 360 1920 480 1920 {lab=vss}
N 700 1890 700 1870 {lab=a_p}
N 660 1920 640 1920 {lab=vcn}
N 700 1950 700 1970 {lab=s_p}
N 700 1920 820 1920 {lab=vss}
N 1040 1890 1040 1870 {lab=s_n}
N 1000 1920 980 1920 {lab=hold}
N 1040 1950 1040 1970 {lab=vss}
N 1040 1920 1160 1920 {lab=vss}
N 1380 1890 1380 1870 {lab=s_p}
N 1340 1920 1320 1920 {lab=hold}
N 1380 1950 1380 1970 {lab=vss}
N 1380 1920 1500 1920 {lab=vss}
N 1720 1950 1720 1970 {lab=ct}
N 1680 1920 1660 1920 {lab=vbp}
N 1720 1890 1720 1870 {lab=vdd}
N 1720 1920 1840 1920 {lab=vdd}
N 20 2270 20 2290 {lab=sense}
N -20 2240 -40 2240 {lab=a_p}
N 20 2210 20 2190 {lab=ct}
N 20 2240 140 2240 {lab=ct}
N 360 2270 360 2290 {lab=cmfb}
N 320 2240 300 2240 {lab=vcm}
N 360 2210 360 2190 {lab=ct}
N 360 2240 480 2240 {lab=ct}
N 700 2270 700 2290 {lab=sense}
N 660 2240 640 2240 {lab=a_n}
N 700 2210 700 2190 {lab=ct}
N 700 2240 820 2240 {lab=ct}
N 1040 2270 1040 2290 {lab=cmfb}
N 1000 2240 980 2240 {lab=vcm}
N 1040 2210 1040 2190 {lab=ct}
N 1040 2240 1160 2240 {lab=ct}
N 1380 2210 1380 2190 {lab=sense_d}
N 1340 2240 1320 2240 {lab=sense}
N 1380 2270 1380 2290 {lab=vss}
N 1380 2240 1500 2240 {lab=vss}
N 1720 2210 1720 2190 {lab=cmfb_d}
N 1680 2240 1660 2240 {lab=cmfb}
N 1720 2270 1720 2290 {lab=vss}
N 1720 2240 1840 2240 {lab=vss}
N 20 2590 20 2610 {lab=int_n}
N -20 2560 -40 2560 {lab=integrate}
N 20 2530 20 2510 {lab=vdd}
N 20 2560 140 2560 {lab=vdd}
N 360 2530 360 2510 {lab=int_n}
N 320 2560 300 2560 {lab=integrate}
N 360 2590 360 2610 {lab=vss}
N 360 2560 480 2560 {lab=vss}
N 700 2590 700 2610 {lab=int_on}
N 660 2560 640 2560 {lab=int_n}
N 700 2530 700 2510 {lab=vdd}
N 700 2560 820 2560 {lab=vdd}
N 1040 2530 1040 2510 {lab=int_on}
N 1000 2560 980 2560 {lab=int_n}
N 1040 2590 1040 2610 {lab=vss}
N 1040 2560 1160 2560 {lab=vss}
N 1380 2530 1380 2510 {lab=cmfb}
N 1340 2560 1320 2560 {lab=int_on}
N 1380 2590 1380 2610 {lab=hold}
N 1380 2560 1500 2560 {lab=vss}
N 1720 2530 1720 2510 {lab=hold}
N 1680 2560 1660 2560 {lab=int_n}
N 1720 2590 1720 2610 {lab=hold}
N 1720 2560 1840 2560 {lab=vss}
N 0 2850 0 2830 {lab=hold}
N 0 2910 0 2930 {lab=vss}
N 2060 2210 2060 2190 {lab=sense}
N 2020 2240 2000 2240 {lab=vcn}
N 2060 2270 2060 2290 {lab=sense_d}
N 2060 2240 2180 2240 {lab=vss}
N 2400 2210 2400 2190 {lab=cmfb}
N 2360 2240 2340 2240 {lab=vcn}
N 2400 2270 2400 2290 {lab=cmfb_d}
N 2400 2240 2520 2240 {lab=vss}
N 2060 1890 2060 1870 {lab=vdd}
N 2020 1920 2000 1920 {lab=vbp}
N 2060 1950 2060 1970 {lab=ct}
N 2060 1920 2180 1920 {lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=a_p sim_pinnumber=5}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=a_n sim_pinnumber=6}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=chop1 sim_pinnumber=7}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=chop2 sim_pinnumber=8}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=integrate sim_pinnumber=9}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=vbp sim_pinnumber=10}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=vcp sim_pinnumber=11}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=vcn sim_pinnumber=12}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=vcm sim_pinnumber=13}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 680 320 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 320 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 320 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 340 640 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 680 640 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 640 0 0 {name=M16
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 640 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=M18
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
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 340 960 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 680 960 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 960 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 960 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M25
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
C {sky130_fd_pr/pfet_01v8.sym} 340 1280 0 0 {name=M26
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 1280 0 0 {name=M27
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 1280 0 0 {name=M28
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1280 0 0 {name=M29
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 1280 0 0 {name=M30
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 340 1600 0 0 {name=M32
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 1600 0 0 {name=M33
W=4
L=4
nf=1
mult=14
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 1600 0 0 {name=M34
W=80
L=2.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 1600 0 0 {name=M35
W=80
L=2.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1600 0 0 {name=M36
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=M37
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 1920 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 680 1920 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1920 0 0 {name=M40
W=0.84
L=10
nf=1
mult=14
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1920 0 0 {name=M41
W=0.84
L=10
nf=1
mult=14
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 1920 0 0 {name=M42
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=M43
W=0.7
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2240 0 0 {name=M44
W=0.7
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 2240 0 0 {name=M45
W=0.7
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 2240 0 0 {name=M46
W=0.7
L=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 2240 0 0 {name=M47
W=0.84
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2240 0 0 {name=M48
W=0.84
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=M49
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
C {sky130_fd_pr/nfet_01v8.sym} 340 2560 0 0 {name=M50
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
C {sky130_fd_pr/pfet_01v8.sym} 680 2560 0 0 {name=M51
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 2560 0 0 {name=M52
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 2560 0 0 {name=M53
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 2560 0 0 {name=M54
W=0.42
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2880 0 0 {name=C1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=qa}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=chop2}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 360 50 0 1 {name=l5 lab=qa}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l7 lab=q}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=chop2}
C {devices/lab_pin.sym} 700 50 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l13 lab=q}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l17 lab=qc}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l18 lab=chop1}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l21 lab=qb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l23 lab=qc}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} -40 320 0 0 {name=l26 lab=chop1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 140 320 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 360 270 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 300 320 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 360 370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 480 320 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 700 370 0 1 {name=l33 lab=pa1}
C {devices/lab_pin.sym} 640 320 0 0 {name=l34 lab=qb}
C {devices/lab_pin.sym} 700 270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l37 lab=pa}
C {devices/lab_pin.sym} 980 320 0 0 {name=l38 lab=pb_d}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l39 lab=pa1}
C {devices/lab_pin.sym} 1160 320 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l41 lab=pa}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l45 lab=pa}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l46 lab=pb_d}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=pb1}
C {devices/lab_pin.sym} -40 640 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 20 590 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 140 640 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 360 690 0 1 {name=l53 lab=pb}
C {devices/lab_pin.sym} 300 640 0 0 {name=l54 lab=pa_d}
C {devices/lab_pin.sym} 360 590 0 1 {name=l55 lab=pb1}
C {devices/lab_pin.sym} 480 640 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 700 590 0 1 {name=l57 lab=pb}
C {devices/lab_pin.sym} 640 640 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 700 690 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 640 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l61 lab=pb}
C {devices/lab_pin.sym} 980 640 0 0 {name=l62 lab=pa_d}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1160 640 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l65 lab=pa_n}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l66 lab=pa}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1500 640 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l69 lab=pa_n}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l70 lab=pa}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l73 lab=pa_d}
C {devices/lab_pin.sym} -40 960 0 0 {name=l74 lab=pa_n}
C {devices/lab_pin.sym} 20 910 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 140 960 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 360 910 0 1 {name=l77 lab=pa_d}
C {devices/lab_pin.sym} 300 960 0 0 {name=l78 lab=pa_n}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 480 960 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l81 lab=pb_n}
C {devices/lab_pin.sym} 640 960 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 700 910 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 960 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l85 lab=pb_n}
C {devices/lab_pin.sym} 980 960 0 0 {name=l86 lab=pb}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l89 lab=pb_d}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l90 lab=pb_n}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1500 960 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1720 910 0 1 {name=l93 lab=pb_d}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l94 lab=pb_n}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l97 lab=inp}
C {devices/lab_pin.sym} -40 1280 0 0 {name=l98 lab=pa_d}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l99 lab=g_p}
C {devices/lab_pin.sym} 140 1280 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l101 lab=inp}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l102 lab=pa_n}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l103 lab=g_p}
C {devices/lab_pin.sym} 480 1280 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l105 lab=inn}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l106 lab=pa_d}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l107 lab=g_n}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l109 lab=inn}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l110 lab=pa_n}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l111 lab=g_n}
C {devices/lab_pin.sym} 1160 1280 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l113 lab=inn}
C {devices/lab_pin.sym} 1320 1280 0 0 {name=l114 lab=pb_d}
C {devices/lab_pin.sym} 1380 1330 0 1 {name=l115 lab=g_p}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l117 lab=inn}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l118 lab=pb_n}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l119 lab=g_p}
C {devices/lab_pin.sym} 1840 1280 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l121 lab=inp}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l122 lab=pb_d}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l123 lab=g_n}
C {devices/lab_pin.sym} 140 1600 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 360 1650 0 1 {name=l125 lab=inp}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l126 lab=pb_n}
C {devices/lab_pin.sym} 360 1550 0 1 {name=l127 lab=g_n}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 700 1650 0 1 {name=l129 lab=tail}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l130 lab=vbp}
C {devices/lab_pin.sym} 700 1550 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1040 1650 0 1 {name=l133 lab=d_n}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l134 lab=g_p}
C {devices/lab_pin.sym} 1040 1550 0 1 {name=l135 lab=tail}
C {devices/lab_pin.sym} 1160 1600 0 1 {name=l136 lab=tail}
C {devices/lab_pin.sym} 1380 1650 0 1 {name=l137 lab=d_p}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l138 lab=g_n}
C {devices/lab_pin.sym} 1380 1550 0 1 {name=l139 lab=tail}
C {devices/lab_pin.sym} 1500 1600 0 1 {name=l140 lab=tail}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=l141 lab=a_n}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l142 lab=vcp}
C {devices/lab_pin.sym} 1720 1550 0 1 {name=l143 lab=d_n}
C {devices/lab_pin.sym} 1840 1600 0 1 {name=l144 lab=d_n}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l145 lab=a_p}
C {devices/lab_pin.sym} -40 1920 0 0 {name=l146 lab=vcp}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l147 lab=d_p}
C {devices/lab_pin.sym} 140 1920 0 1 {name=l148 lab=d_p}
C {devices/lab_pin.sym} 360 1870 0 1 {name=l149 lab=a_n}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l150 lab=vcn}
C {devices/lab_pin.sym} 360 1970 0 1 {name=l151 lab=s_n}
C {devices/lab_pin.sym} 480 1920 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 700 1870 0 1 {name=l153 lab=a_p}
C {devices/lab_pin.sym} 640 1920 0 0 {name=l154 lab=vcn}
C {devices/lab_pin.sym} 700 1970 0 1 {name=l155 lab=s_p}
C {devices/lab_pin.sym} 820 1920 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1040 1870 0 1 {name=l157 lab=s_n}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l158 lab=hold}
C {devices/lab_pin.sym} 1040 1970 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1160 1920 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1380 1870 0 1 {name=l161 lab=s_p}
C {devices/lab_pin.sym} 1320 1920 0 0 {name=l162 lab=hold}
C {devices/lab_pin.sym} 1380 1970 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1500 1920 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l165 lab=ct}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l166 lab=vbp}
C {devices/lab_pin.sym} 1720 1870 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1840 1920 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l169 lab=sense}
C {devices/lab_pin.sym} -40 2240 0 0 {name=l170 lab=a_p}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l171 lab=ct}
C {devices/lab_pin.sym} 140 2240 0 1 {name=l172 lab=ct}
C {devices/lab_pin.sym} 360 2290 0 1 {name=l173 lab=cmfb}
C {devices/lab_pin.sym} 300 2240 0 0 {name=l174 lab=vcm}
C {devices/lab_pin.sym} 360 2190 0 1 {name=l175 lab=ct}
C {devices/lab_pin.sym} 480 2240 0 1 {name=l176 lab=ct}
C {devices/lab_pin.sym} 700 2290 0 1 {name=l177 lab=sense}
C {devices/lab_pin.sym} 640 2240 0 0 {name=l178 lab=a_n}
C {devices/lab_pin.sym} 700 2190 0 1 {name=l179 lab=ct}
C {devices/lab_pin.sym} 820 2240 0 1 {name=l180 lab=ct}
C {devices/lab_pin.sym} 1040 2290 0 1 {name=l181 lab=cmfb}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l182 lab=vcm}
C {devices/lab_pin.sym} 1040 2190 0 1 {name=l183 lab=ct}
C {devices/lab_pin.sym} 1160 2240 0 1 {name=l184 lab=ct}
C {devices/lab_pin.sym} 1380 2190 0 1 {name=l185 lab=sense_d}
C {devices/lab_pin.sym} 1320 2240 0 0 {name=l186 lab=sense}
C {devices/lab_pin.sym} 1380 2290 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1500 2240 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1720 2190 0 1 {name=l189 lab=cmfb_d}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l190 lab=cmfb}
C {devices/lab_pin.sym} 1720 2290 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1840 2240 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l193 lab=int_n}
C {devices/lab_pin.sym} -40 2560 0 0 {name=l194 lab=integrate}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 140 2560 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 360 2510 0 1 {name=l197 lab=int_n}
C {devices/lab_pin.sym} 300 2560 0 0 {name=l198 lab=integrate}
C {devices/lab_pin.sym} 360 2610 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 480 2560 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 700 2610 0 1 {name=l201 lab=int_on}
C {devices/lab_pin.sym} 640 2560 0 0 {name=l202 lab=int_n}
C {devices/lab_pin.sym} 700 2510 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 820 2560 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 1040 2510 0 1 {name=l205 lab=int_on}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l206 lab=int_n}
C {devices/lab_pin.sym} 1040 2610 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1160 2560 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1380 2510 0 1 {name=l209 lab=cmfb}
C {devices/lab_pin.sym} 1320 2560 0 0 {name=l210 lab=int_on}
C {devices/lab_pin.sym} 1380 2610 0 1 {name=l211 lab=hold}
C {devices/lab_pin.sym} 1500 2560 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1720 2510 0 1 {name=l213 lab=hold}
C {devices/lab_pin.sym} 1660 2560 0 0 {name=l214 lab=int_n}
C {devices/lab_pin.sym} 1720 2610 0 1 {name=l215 lab=hold}
C {devices/lab_pin.sym} 1840 2560 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l217 lab=hold}
C {devices/lab_pin.sym} 0 2930 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 2240 0 0 {name=M55
W=0.42
L=1.5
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
C {devices/lab_pin.sym} 2060 2190 0 1 {name=l227 lab=sense}
C {devices/lab_pin.sym} 2000 2240 0 0 {name=l228 lab=vcn}
C {devices/lab_pin.sym} 2060 2290 0 1 {name=l229 lab=sense_d}
C {devices/lab_pin.sym} 2180 2240 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2240 0 0 {name=M56
W=0.42
L=1.5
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
C {devices/lab_pin.sym} 2400 2190 0 1 {name=l231 lab=cmfb}
C {devices/lab_pin.sym} 2340 2240 0 0 {name=l232 lab=vcn}
C {devices/lab_pin.sym} 2400 2290 0 1 {name=l233 lab=cmfb_d}
C {devices/lab_pin.sym} 2520 2240 0 1 {name=l234 lab=vss}
T {cascodes give the diodes the load drain voltage} 2040 2010 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2040 1920 0 0 {name=M57
W=0.42
L=14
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2060 1870 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2000 1920 0 0 {name=l236 lab=vbp}
C {devices/lab_pin.sym} 2060 1970 0 1 {name=l237 lab=ct}
C {devices/lab_pin.sym} 2180 1920 0 1 {name=l238 lab=vdd}
T {gm_c tail share, holds nodes a on vcm} 2040 1690 0 0 0.25 0.25 {layer=8}
