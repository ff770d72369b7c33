v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase latch, set by chop1} 370 -490 0 0 0.25 0.25 {layer=8}
T {reset by chop2} 870 -490 0 0 0.25 0.25 {layer=8}
T {break-before-make} 1370 -490 0 0 0.25 0.25 {layer=8}
T {drives} 2260 -600 0 0 0.25 0.25 {layer=8}
T {input chopper, small for charge injection} 3300 -410 0 0 0.25 0.25 {layer=8}
T {7 uA, gm1 against the load noise} 5900 -530 0 0 0.25 0.25 {layer=8}
T {200 um2 for 0.55 mV sigma, near weak inversion} 5540 -390 0 1 0.25 0.25 {layer=8}
T {lvt cascode keeps the pair saturated at vicm 0} 5540 -270 0 1 0.25 0.25 {layer=8}
T {load cascodes} 5540 -90 0 1 0.25 0.25 {layer=8}
T {L of 10 for flicker, W/L for saturation at ff_hot} 5540 70 0 1 0.25 0.25 {layer=8}
T {common-mode sense, 0.5 uA} 6880 -510 0 1 0.25 0.25 {layer=8}
T {unit of the loads, one fourteenth of their current} 7370 140 0 0 0.25 0.25 {layer=8}
T {sense pair, low W/L keeps the crossover below the hold node pole} 6660 -310 0 1 0.25 0.25 {layer=8}
T {hold drive} 7960 -600 0 0 0.25 0.25 {layer=8}
T {holds the load gates while Cs is away, the loop has no pole to spare then} 8310 -400 0 0 0.25 0.25 {layer=8}
T {dummy takes back the hold switch charge} 8730 -260 0 0 0.25 0.25 {layer=8}
T {0.2 pF, small beside the load gates for the same pole} 8520 -50 0 0 0.25 0.25 {layer=8}
T {weyra_gm1} -100 -780 0 0 0.6 0.6 {}
C {devices/iopin.sym} -100 -650 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -100 300 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} 3200 -260 0 1 {name=p3 lab=inp sim_pinnumber=3}
C {devices/opin.sym} 3200 -350 0 1 {name=p4 lab=inn sim_pinnumber=4}
C {devices/iopin.sym} 6100 -170 0 0 {name=p5 lab=a_p sim_pinnumber=5}
C {devices/iopin.sym} 5500 -170 0 1 {name=p6 lab=a_n sim_pinnumber=6}
C {devices/ipin.sym} 500 -100 0 0 {name=p7 lab=chop1 sim_pinnumber=7}
C {devices/ipin.sym} 0 -100 0 0 {name=p8 lab=chop2 sim_pinnumber=8}
C {devices/ipin.sym} 7800 -150 0 0 {name=p9 lab=integrate sim_pinnumber=9}
C {devices/ipin.sym} 5700 -520 0 0 {name=p10 lab=vbp sim_pinnumber=10}
C {devices/ipin.sym} 5800 -220 3 0 {name=p11 lab=vcp sim_pinnumber=11}
C {devices/ipin.sym} 5800 -40 3 0 {name=p12 lab=vcn sim_pinnumber=12}
C {devices/ipin.sym} 7250 -260 3 0 {name=p13 lab=vcm sim_pinnumber=13}
C {sky130_fd_pr/pfet_01v8.sym} 240 -480 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 2 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 240 150 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 740 -480 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 740 -360 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 740 150 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -480 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -360 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 150 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 1740 -480 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 1740 -360 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 1740 150 0 0 {name=M16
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -480 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=M18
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 -480 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 150 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 -480 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 150 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 2920 -480 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 2920 150 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 3300 -150 0 0 {name=M25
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
C {sky130_fd_pr/pfet_01v8.sym} 3560 -150 2 1 {name=M26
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
C {sky130_fd_pr/nfet_01v8.sym} 4300 -150 0 0 {name=M27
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
C {sky130_fd_pr/pfet_01v8.sym} 4560 -150 2 1 {name=M28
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
C {sky130_fd_pr/nfet_01v8.sym} 4800 -150 0 0 {name=M29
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
C {sky130_fd_pr/pfet_01v8.sym} 5060 -150 2 1 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 -150 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 4060 -150 2 1 {name=M32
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
C {sky130_fd_pr/pfet_01v8.sym} 5780 -520 0 0 {name=M33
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
C {sky130_fd_pr/pfet_01v8.sym} 5620 -380 0 1 {name=M34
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
C {sky130_fd_pr/pfet_01v8.sym} 5980 -380 0 0 {name=M35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5620 -260 0 1 {name=M36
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5980 -260 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8.sym} 5620 -80 0 1 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 5980 -80 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5620 80 0 1 {name=M40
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5980 80 0 0 {name=M41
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
C {sky130_fd_pr/pfet_01v8.sym} 6970 -500 0 1 {name=M42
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6770 -300 0 1 {name=M43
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7170 -300 0 1 {name=M44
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6930 -300 0 0 {name=M45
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7330 -300 0 0 {name=M46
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6830 150 0 0 {name=M47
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7270 150 0 1 {name=M48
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
C {sky130_fd_pr/pfet_01v8.sym} 7900 -480 0 0 {name=M49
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
C {sky130_fd_pr/nfet_01v8.sym} 7900 150 0 0 {name=M50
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
C {sky130_fd_pr/pfet_01v8.sym} 8120 -480 0 0 {name=M51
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
C {sky130_fd_pr/nfet_01v8.sym} 8120 150 0 0 {name=M52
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
C {sky130_fd_pr/nfet_01v8.sym} 8400 -270 3 1 {name=M53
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
C {sky130_fd_pr/nfet_01v8.sym} 8650 -270 3 1 {name=M54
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 8500 -100 0 0 {name=C1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6830 0 0 0 {name=M55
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
C {sky130_fd_pr/nfet_01v8.sym} 7270 0 0 1 {name=M56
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
T {cascodes give the diodes the load drain voltage} 7370 -10 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7130 -500 0 0 {name=M57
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
T {gm_c tail share, holds nodes a on vcm} 7260 -510 0 0 0.25 0.25 {layer=8}
N -100 -650 9100 -650 {lab=vdd}
N -100 300 9100 300 {lab=vss}
N 260 -510 260 -650 {lab=vdd}
N 260 -480 290 -480 {lab=vdd}
N 290 -480 290 -650 {lab=vdd}
N 260 -360 290 -360 {lab=vdd}
N 290 -360 290 -480 {lab=vdd}
N 260 -450 260 -390 {lab=qa}
C {devices/lab_pin.sym} 260 -420 0 1 {name=l1 lab=qa}
N 260 -330 260 120 {lab=q}
N 120 120 120 80 {lab=q}
N 120 80 260 80 {lab=q}
N 260 -200 340 -200 {lab=q}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l2 lab=q}
N 120 180 120 300 {lab=vss}
N 120 150 150 150 {lab=vss}
N 150 150 150 300 {lab=vss}
N 260 180 260 300 {lab=vss}
N 260 150 290 150 {lab=vss}
N 290 150 290 300 {lab=vss}
N 220 -480 60 -480 {lab=chop2}
N 60 -480 60 150 {lab=chop2}
N 60 150 80 150 {lab=chop2}
N 0 -100 60 -100 {lab=chop2}
N 220 -360 200 -360 {lab=qb}
N 200 -360 200 150 {lab=qb}
N 200 150 220 150 {lab=qb}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l3 lab=qb}
N 760 -510 760 -650 {lab=vdd}
N 760 -480 790 -480 {lab=vdd}
N 790 -480 790 -650 {lab=vdd}
N 760 -360 790 -360 {lab=vdd}
N 790 -360 790 -480 {lab=vdd}
N 760 -450 760 -390 {lab=qc}
C {devices/lab_pin.sym} 760 -420 0 1 {name=l4 lab=qc}
N 760 -330 760 120 {lab=qb}
N 620 120 620 80 {lab=qb}
N 620 80 760 80 {lab=qb}
N 760 -200 840 -200 {lab=qb}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l5 lab=qb}
N 620 180 620 300 {lab=vss}
N 620 150 650 150 {lab=vss}
N 650 150 650 300 {lab=vss}
N 760 180 760 300 {lab=vss}
N 760 150 790 150 {lab=vss}
N 790 150 790 300 {lab=vss}
N 720 -480 560 -480 {lab=chop1}
N 560 -480 560 150 {lab=chop1}
N 560 150 580 150 {lab=chop1}
N 500 -100 560 -100 {lab=chop1}
N 720 -360 700 -360 {lab=q}
N 700 -360 700 150 {lab=q}
N 700 150 720 150 {lab=q}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l6 lab=q}
N 1260 -510 1260 -650 {lab=vdd}
N 1260 -480 1290 -480 {lab=vdd}
N 1290 -480 1290 -650 {lab=vdd}
N 1260 -360 1290 -360 {lab=vdd}
N 1290 -360 1290 -480 {lab=vdd}
N 1260 -450 1260 -390 {lab=pa1}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l7 lab=pa1}
N 1260 -330 1260 120 {lab=pa}
N 1120 120 1120 80 {lab=pa}
N 1120 80 1260 80 {lab=pa}
N 1260 -200 1340 -200 {lab=pa}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l8 lab=pa}
N 1120 180 1120 300 {lab=vss}
N 1120 150 1150 150 {lab=vss}
N 1150 150 1150 300 {lab=vss}
N 1260 180 1260 300 {lab=vss}
N 1260 150 1290 150 {lab=vss}
N 1290 150 1290 300 {lab=vss}
N 1220 -480 1060 -480 {lab=qb}
N 1060 -480 1060 150 {lab=qb}
N 1060 150 1080 150 {lab=qb}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l9 lab=qb}
N 1220 -360 1200 -360 {lab=pb_d}
N 1200 -360 1200 150 {lab=pb_d}
N 1200 150 1220 150 {lab=pb_d}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l10 lab=pb_d}
N 1760 -510 1760 -650 {lab=vdd}
N 1760 -480 1790 -480 {lab=vdd}
N 1790 -480 1790 -650 {lab=vdd}
N 1760 -360 1790 -360 {lab=vdd}
N 1790 -360 1790 -480 {lab=vdd}
N 1760 -450 1760 -390 {lab=pb1}
C {devices/lab_pin.sym} 1760 -420 0 1 {name=l11 lab=pb1}
N 1760 -330 1760 120 {lab=pb}
N 1620 120 1620 80 {lab=pb}
N 1620 80 1760 80 {lab=pb}
N 1760 -200 1840 -200 {lab=pb}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l12 lab=pb}
N 1620 180 1620 300 {lab=vss}
N 1620 150 1650 150 {lab=vss}
N 1650 150 1650 300 {lab=vss}
N 1760 180 1760 300 {lab=vss}
N 1760 150 1790 150 {lab=vss}
N 1790 150 1790 300 {lab=vss}
N 1720 -480 1560 -480 {lab=q}
N 1560 -480 1560 150 {lab=q}
N 1560 150 1580 150 {lab=q}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l13 lab=q}
N 1720 -360 1700 -360 {lab=pa_d}
N 1700 -360 1700 150 {lab=pa_d}
N 1700 150 1720 150 {lab=pa_d}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l14 lab=pa_d}
N 2220 -510 2220 -650 {lab=vdd}
N 2220 -480 2250 -480 {lab=vdd}
N 2250 -480 2250 -650 {lab=vdd}
N 2220 180 2220 300 {lab=vss}
N 2220 150 2250 150 {lab=vss}
N 2250 150 2250 300 {lab=vss}
N 2220 -450 2220 120 {lab=pa_n}
N 2180 -480 2160 -480 {lab=pa}
N 2160 -480 2160 150 {lab=pa}
N 2160 150 2180 150 {lab=pa}
N 2440 -510 2440 -650 {lab=vdd}
N 2440 -480 2470 -480 {lab=vdd}
N 2470 -480 2470 -650 {lab=vdd}
N 2440 180 2440 300 {lab=vss}
N 2440 150 2470 150 {lab=vss}
N 2470 150 2470 300 {lab=vss}
N 2440 -450 2440 120 {lab=pa_d}
N 2400 -480 2380 -480 {lab=pa_n}
N 2380 -480 2380 150 {lab=pa_n}
N 2380 150 2400 150 {lab=pa_n}
N 2720 -510 2720 -650 {lab=vdd}
N 2720 -480 2750 -480 {lab=vdd}
N 2750 -480 2750 -650 {lab=vdd}
N 2720 180 2720 300 {lab=vss}
N 2720 150 2750 150 {lab=vss}
N 2750 150 2750 300 {lab=vss}
N 2720 -450 2720 120 {lab=pb_n}
N 2680 -480 2660 -480 {lab=pb}
N 2660 -480 2660 150 {lab=pb}
N 2660 150 2680 150 {lab=pb}
N 2940 -510 2940 -650 {lab=vdd}
N 2940 -480 2970 -480 {lab=vdd}
N 2970 -480 2970 -650 {lab=vdd}
N 2940 180 2940 300 {lab=vss}
N 2940 150 2970 150 {lab=vss}
N 2970 150 2970 300 {lab=vss}
N 2940 -450 2940 120 {lab=pb_d}
N 2900 -480 2880 -480 {lab=pb_n}
N 2880 -480 2880 150 {lab=pb_n}
N 2880 150 2900 150 {lab=pb_n}
C {devices/lab_pin.sym} 2160 -100 0 0 {name=l15 lab=pa}
N 2220 -150 2380 -150 {lab=pa_n}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l16 lab=pa_n}
N 2440 -200 2520 -200 {lab=pa_d}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l17 lab=pa_d}
C {devices/lab_pin.sym} 2660 -100 0 0 {name=l18 lab=pb}
N 2720 -150 2880 -150 {lab=pb_n}
C {devices/lab_pin.sym} 2800 -150 0 0 {name=l19 lab=pb_n}
N 2940 -200 3020 -200 {lab=pb_d}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l20 lab=pb_d}
N 3320 -180 3320 -210 {lab=inp}
N 3320 -120 3320 -90 {lab=g_p}
N 3580 -180 3580 -210 {lab=inp}
N 3580 -120 3580 -90 {lab=g_p}
N 3320 -210 3580 -210 {lab=inp}
N 3450 -210 3450 -260 {lab=inp}
N 3320 -90 3580 -90 {lab=g_p}
N 3450 -90 3450 0 {lab=g_p}
N 3280 -150 3240 -150 {lab=pa_d}
C {devices/lab_pin.sym} 3240 -150 0 0 {name=l21 lab=pa_d}
N 3540 -150 3500 -150 {lab=pa_n}
C {devices/lab_pin.sym} 3500 -150 0 0 {name=l22 lab=pa_n}
N 3320 -150 3410 -150 {lab=vss}
C {devices/lab_pin.sym} 3410 -150 0 1 {name=l23 lab=vss}
N 3580 -150 3640 -150 {lab=vdd}
C {devices/lab_pin.sym} 3640 -150 0 1 {name=l24 lab=vdd}
N 3820 -180 3820 -210 {lab=inp}
N 3820 -120 3820 -90 {lab=g_n}
N 4080 -180 4080 -210 {lab=inp}
N 4080 -120 4080 -90 {lab=g_n}
N 3820 -210 4080 -210 {lab=inp}
N 3950 -210 3950 -260 {lab=inp}
N 3820 -90 4080 -90 {lab=g_n}
N 3950 -90 3950 -40 {lab=g_n}
N 3780 -150 3740 -150 {lab=pb_d}
C {devices/lab_pin.sym} 3740 -150 0 0 {name=l25 lab=pb_d}
N 4040 -150 4000 -150 {lab=pb_n}
C {devices/lab_pin.sym} 4000 -150 0 0 {name=l26 lab=pb_n}
N 3820 -150 3910 -150 {lab=vss}
C {devices/lab_pin.sym} 3910 -150 0 1 {name=l27 lab=vss}
N 4080 -150 4140 -150 {lab=vdd}
C {devices/lab_pin.sym} 4140 -150 0 1 {name=l28 lab=vdd}
N 4320 -180 4320 -210 {lab=inn}
N 4320 -120 4320 -90 {lab=g_n}
N 4580 -180 4580 -210 {lab=inn}
N 4580 -120 4580 -90 {lab=g_n}
N 4320 -210 4580 -210 {lab=inn}
N 4450 -210 4450 -260 {lab=inn}
N 4320 -90 4580 -90 {lab=g_n}
N 4450 -90 4450 -40 {lab=g_n}
N 4280 -150 4240 -150 {lab=pa_d}
C {devices/lab_pin.sym} 4240 -150 0 0 {name=l29 lab=pa_d}
N 4540 -150 4500 -150 {lab=pa_n}
C {devices/lab_pin.sym} 4500 -150 0 0 {name=l30 lab=pa_n}
N 4320 -150 4410 -150 {lab=vss}
C {devices/lab_pin.sym} 4410 -150 0 1 {name=l31 lab=vss}
N 4580 -150 4640 -150 {lab=vdd}
C {devices/lab_pin.sym} 4640 -150 0 1 {name=l32 lab=vdd}
N 4820 -180 4820 -210 {lab=inn}
N 4820 -120 4820 -90 {lab=g_p}
N 5080 -180 5080 -210 {lab=inn}
N 5080 -120 5080 -90 {lab=g_p}
N 4820 -210 5080 -210 {lab=inn}
N 4950 -210 4950 -260 {lab=inn}
N 4820 -90 5080 -90 {lab=g_p}
N 4950 -90 4950 0 {lab=g_p}
N 4780 -150 4740 -150 {lab=pb_d}
C {devices/lab_pin.sym} 4740 -150 0 0 {name=l33 lab=pb_d}
N 5040 -150 5000 -150 {lab=pb_n}
C {devices/lab_pin.sym} 5000 -150 0 0 {name=l34 lab=pb_n}
N 4820 -150 4910 -150 {lab=vss}
C {devices/lab_pin.sym} 4910 -150 0 1 {name=l35 lab=vss}
N 5080 -150 5140 -150 {lab=vdd}
C {devices/lab_pin.sym} 5140 -150 0 1 {name=l36 lab=vdd}
N 3200 -260 3950 -260 {lab=inp}
N 3200 -350 4450 -350 {lab=inn}
N 4450 -350 4450 -260 {lab=inn}
N 4450 -260 4950 -260 {lab=inn}
N 3950 -40 4450 -40 {lab=g_n}
C {devices/lab_pin.sym} 4200 -40 0 0 {name=l37 lab=g_n}
N 3450 0 4950 0 {lab=g_p}
C {devices/lab_pin.sym} 4200 0 0 0 {name=l38 lab=g_p}
N 5800 -550 5800 -650 {lab=vdd}
N 5800 -520 5830 -520 {lab=vdd}
N 5830 -520 5830 -650 {lab=vdd}
N 5800 -490 5800 -450 {lab=tail}
N 5700 -520 5760 -520 {lab=vbp}
N 5570 -450 6030 -450 {lab=tail}
C {devices/lab_pin.sym} 5800 -450 0 1 {name=l39 lab=tail}
N 5600 -410 5600 -450 {lab=tail}
N 6000 -410 6000 -450 {lab=tail}
N 5600 -380 5570 -380 {lab=tail}
N 5570 -380 5570 -450 {lab=tail}
N 6000 -380 6030 -380 {lab=tail}
N 6030 -380 6030 -450 {lab=tail}
N 5640 -380 5680 -380 {lab=g_p}
C {devices/lab_pin.sym} 5680 -380 0 1 {name=l40 lab=g_p}
N 5960 -380 5920 -380 {lab=g_n}
C {devices/lab_pin.sym} 5920 -380 0 0 {name=l41 lab=g_n}
N 5600 -350 5600 -290 {lab=d_n}
C {devices/lab_pin.sym} 5600 -330 0 1 {name=l42 lab=d_n}
N 6000 -350 6000 -290 {lab=d_p}
C {devices/lab_pin.sym} 6000 -330 0 0 {name=l43 lab=d_p}
N 5600 -260 5570 -260 {lab=d_n}
N 5570 -260 5570 -320 {lab=d_n}
N 5570 -320 5600 -320 {lab=d_n}
N 6000 -260 6030 -260 {lab=d_p}
N 6030 -260 6030 -320 {lab=d_p}
N 6030 -320 6000 -320 {lab=d_p}
N 5640 -260 5960 -260 {lab=vcp}
N 5800 -260 5800 -220 {lab=vcp}
N 5600 -230 5600 -110 {lab=a_n}
N 6000 -230 6000 -110 {lab=a_p}
N 5600 -170 5500 -170 {lab=a_n}
N 6000 -170 6100 -170 {lab=a_p}
N 5640 -80 5960 -80 {lab=vcn}
N 5800 -80 5800 -40 {lab=vcn}
N 5600 -50 5600 50 {lab=s_n}
C {devices/lab_pin.sym} 5600 0 0 1 {name=l44 lab=s_n}
N 6000 -50 6000 50 {lab=s_p}
C {devices/lab_pin.sym} 6000 0 0 0 {name=l45 lab=s_p}
N 5640 80 5960 80 {lab=hold}
C {devices/lab_pin.sym} 5800 80 0 0 {name=l46 lab=hold}
N 5600 110 5600 300 {lab=vss}
N 6000 110 6000 300 {lab=vss}
N 5600 -80 5570 -80 {lab=vss}
N 5570 -80 5570 300 {lab=vss}
N 5600 80 5570 80 {lab=vss}
N 6000 -80 6030 -80 {lab=vss}
N 6030 -80 6030 300 {lab=vss}
N 6000 80 6030 80 {lab=vss}
N 6950 -530 6950 -650 {lab=vdd}
N 7150 -530 7150 -650 {lab=vdd}
N 6950 -500 6920 -500 {lab=vdd}
N 6920 -500 6920 -650 {lab=vdd}
N 7150 -500 7180 -500 {lab=vdd}
N 7180 -500 7180 -650 {lab=vdd}
N 6990 -500 7110 -500 {lab=vbp}
C {devices/lab_pin.sym} 7050 -500 0 0 {name=l47 lab=vbp}
N 6950 -470 6950 -380 {lab=ct}
N 7150 -470 7150 -380 {lab=ct}
N 6720 -380 7380 -380 {lab=ct}
C {devices/lab_pin.sym} 7050 -380 0 1 {name=l48 lab=ct}
N 6750 -330 6750 -380 {lab=ct}
N 6950 -330 6950 -380 {lab=ct}
N 7150 -330 7150 -380 {lab=ct}
N 7350 -330 7350 -380 {lab=ct}
N 6750 -300 6720 -300 {lab=ct}
N 6720 -300 6720 -380 {lab=ct}
N 6950 -300 6980 -300 {lab=ct}
N 6980 -300 6980 -380 {lab=ct}
N 7150 -300 7120 -300 {lab=ct}
N 7120 -300 7120 -380 {lab=ct}
N 7350 -300 7380 -300 {lab=ct}
N 7380 -300 7380 -380 {lab=ct}
N 6790 -300 6810 -300 {lab=a_p}
C {devices/lab_pin.sym} 6810 -300 0 1 {name=l49 lab=a_p}
N 6910 -300 6890 -300 {lab=a_n}
C {devices/lab_pin.sym} 6890 -300 0 0 {name=l50 lab=a_n}
N 7190 -300 7310 -300 {lab=vcm}
N 7250 -300 7250 -260 {lab=vcm}
N 6750 -270 6750 -220 {lab=sense}
N 6950 -270 6950 -220 {lab=sense}
N 6750 -220 6950 -220 {lab=sense}
N 7150 -270 7150 -220 {lab=cmfb}
N 7350 -270 7350 -220 {lab=cmfb}
N 7150 -220 7350 -220 {lab=cmfb}
N 6850 -220 6850 -30 {lab=sense}
C {devices/lab_pin.sym} 6850 -160 0 0 {name=l51 lab=sense}
N 6850 30 6850 120 {lab=sense_d}
C {devices/lab_pin.sym} 6850 75 0 1 {name=l52 lab=sense_d}
N 6850 180 6850 300 {lab=vss}
N 6850 0 6880 0 {lab=vss}
N 6880 0 6880 300 {lab=vss}
N 6850 150 6880 150 {lab=vss}
N 6810 0 6790 0 {lab=vcn}
C {devices/lab_pin.sym} 6790 0 0 0 {name=l53 lab=vcn}
N 6810 150 6750 150 {lab=sense}
N 6750 150 6750 -100 {lab=sense}
N 6750 -100 6850 -100 {lab=sense}
N 7250 -220 7250 -30 {lab=cmfb}
C {devices/lab_pin.sym} 7250 -160 0 1 {name=l54 lab=cmfb}
N 7250 30 7250 120 {lab=cmfb_d}
C {devices/lab_pin.sym} 7250 75 0 0 {name=l55 lab=cmfb_d}
N 7250 180 7250 300 {lab=vss}
N 7250 0 7220 0 {lab=vss}
N 7220 0 7220 300 {lab=vss}
N 7250 150 7220 150 {lab=vss}
N 7290 0 7310 0 {lab=vcn}
C {devices/lab_pin.sym} 7310 0 0 1 {name=l56 lab=vcn}
N 7290 150 7350 150 {lab=cmfb}
N 7350 150 7350 -100 {lab=cmfb}
N 7350 -100 7250 -100 {lab=cmfb}
N 7920 -510 7920 -650 {lab=vdd}
N 7920 -480 7950 -480 {lab=vdd}
N 7950 -480 7950 -650 {lab=vdd}
N 7920 180 7920 300 {lab=vss}
N 7920 150 7950 150 {lab=vss}
N 7950 150 7950 300 {lab=vss}
N 7920 -450 7920 120 {lab=int_n}
N 7880 -480 7860 -480 {lab=integrate}
N 7860 -480 7860 150 {lab=integrate}
N 7860 150 7880 150 {lab=integrate}
N 8140 -510 8140 -650 {lab=vdd}
N 8140 -480 8170 -480 {lab=vdd}
N 8170 -480 8170 -650 {lab=vdd}
N 8140 180 8140 300 {lab=vss}
N 8140 150 8170 150 {lab=vss}
N 8170 150 8170 300 {lab=vss}
N 8140 -450 8140 120 {lab=int_on}
N 8100 -480 8080 -480 {lab=int_n}
N 8080 -480 8080 150 {lab=int_n}
N 8080 150 8100 150 {lab=int_n}
N 7800 -150 7860 -150 {lab=integrate}
N 7920 -150 8080 -150 {lab=int_n}
C {devices/lab_pin.sym} 8000 -150 0 0 {name=l57 lab=int_n}
N 8140 -330 8400 -330 {lab=int_on}
N 8400 -330 8400 -290 {lab=int_on}
C {devices/lab_pin.sym} 8270 -330 0 0 {name=l58 lab=int_on}
N 8300 -250 8370 -250 {lab=cmfb}
C {devices/lab_pin.sym} 8300 -250 0 0 {name=l59 lab=cmfb}
N 8400 -250 8400 -170 {lab=vss}
C {devices/lab_pin.sym} 8400 -170 0 1 {name=l60 lab=vss}
N 8650 -250 8650 -170 {lab=vss}
C {devices/lab_pin.sym} 8650 -170 0 1 {name=l61 lab=vss}
N 8430 -250 8620 -250 {lab=hold}
N 8680 -250 8710 -250 {lab=hold}
N 8710 -250 8710 -130 {lab=hold}
N 8710 -130 8540 -130 {lab=hold}
N 8540 -130 8540 -250 {lab=hold}
N 8650 -290 8650 -330 {lab=int_n}
C {devices/lab_pin.sym} 8650 -330 0 0 {name=l62 lab=int_n}
N 8500 -250 8500 -130 {lab=hold}
C {devices/lab_pin.sym} 8500 -160 0 0 {name=l63 lab=hold}
N 8500 -70 8500 300 {lab=vss}
