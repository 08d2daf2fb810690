v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_ref: beta-multiplier current reference (K = 8, weak inversion, res_high_po), start-up injector,
bias-good flag = supply good AND current good. pd (active high) cuts every branch, forces vbias to VDD
and bg low. vbias is the gate of the unit PMOS (pfet_01v8 W=1 L=8, source at VDD) that carries I_unit.
Hand-written; connections by net labels.} -40 -1240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -1040 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -1000 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -960 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} 0 -920 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} 0 -880 0 0 {name=p5 lab=bg}
T {---- core ----} 0 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=M4
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -670 0 1 {name=lM4d lab=vbias}
C {devices/lab_pin.sym} 80 -700 0 0 {name=lM4g lab=vbias}
C {devices/lab_pin.sym} 120 -730 0 1 {name=lM4s lab=VDD}
C {devices/lab_pin.sym} 120 -700 0 1 {name=lM4b lab=VDD}
T {M4: the unit diode (W=1 L=8) that sets vbias; every copy is this device} 40 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M3
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -670 0 1 {name=lM3d lab=n1}
C {devices/lab_pin.sym} 380 -700 0 0 {name=lM3g lab=vbias}
C {devices/lab_pin.sym} 420 -730 0 1 {name=lM3s lab=VDD}
C {devices/lab_pin.sym} 420 -700 0 1 {name=lM3b lab=VDD}
T {M3: unit copy 1:1 into M1; long L=8 for output resistance} 340 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -730 0 1 {name=lM1d lab=n1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=lM1g lab=n1}
C {devices/lab_pin.sym} 720 -670 0 1 {name=lM1s lab=VSS}
C {devices/lab_pin.sym} 720 -700 0 1 {name=lM1b lab=VSS}
T {M1: W/L=2 holds 150 nA in weak inversion, so V(vr) = n UT ln 8 (about 69 mV at tt)} 640 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=M2A
W=32
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=lM2Ad lab=vbias}
C {devices/lab_pin.sym} 980 -700 0 0 {name=lM2Ag lab=n1}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=lM2As lab=vr}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=lM2Ab lab=VSS}
T {M2A: K = 8: eight fingers of M1's W=4 L=2 (W=32 nf=8, one device: the same area and mismatch as eight copies, seven fewer\ndevices under the macro's carrier); weak inversion gives loop gain 1/(1+n ln K), about -9.5 dB} 940 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -700 0 0 {name=R1
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3400 -730 0 1 {name=lR1p lab=vr}
C {devices/lab_pin.sym} 3400 -670 0 1 {name=lR1m lab=r1}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=lR1b lab=VSS}
T {R1, R2: two equal 0.35 x 235 um res_high_po segments, about 470 kohm in all: 148 nA at tt, 113 to 197 nA over the corners} 3340 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -700 0 0 {name=R2
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3700 -730 0 1 {name=lR2p lab=r1}
C {devices/lab_pin.sym} 3700 -670 0 1 {name=lR2m lab=VSS}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=lR2b lab=VSS}
T {---- power-down ----} 0 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -350 0 0 {name=MIN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -380 0 1 {name=lMINd lab=pdb}
C {devices/lab_pin.sym} 80 -350 0 0 {name=lMINg lab=pd}
C {devices/lab_pin.sym} 120 -320 0 1 {name=lMINs lab=VSS}
C {devices/lab_pin.sym} 120 -350 0 1 {name=lMINb lab=VSS}
T {MIN, MIP: pd inverter; minimum width, L=0.5 to keep its leakage low at 85 C} 40 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MIP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -320 0 1 {name=lMIPd lab=pdb}
C {devices/lab_pin.sym} 380 -350 0 0 {name=lMIPg lab=pd}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lMIPs lab=VDD}
C {devices/lab_pin.sym} 420 -350 0 1 {name=lMIPb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=MPDP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -320 0 1 {name=lMPDPd lab=vbias}
C {devices/lab_pin.sym} 680 -350 0 0 {name=lMPDPg lab=pdb}
C {devices/lab_pin.sym} 720 -380 0 1 {name=lMPDPs lab=VDD}
C {devices/lab_pin.sym} 720 -350 0 1 {name=lMPDPb lab=VDD}
T {MPDP: pd pulls vbias to VDD, every PMOS copy (and the comparator tails) off; small, off in use} 640 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MPDN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=lMPDNd lab=n1}
C {devices/lab_pin.sym} 980 -350 0 0 {name=lMPDNg lab=pd}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=lMPDNs lab=VSS}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=lMPDNb lab=VSS}
T {MPDN: pd pulls n1 to VSS, M1, M2 and every NMOS copy off} 940 -290 0 0 0.15 0.15 {}
T {---- start-up injector ----} 1300 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MSU
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=lMSUd lab=vbias}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=lMSUg lab=g}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=lMSUs lab=su}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=lMSUb lab=VSS}
T {MSU: injector, pulls vbias down (a few uA) while g = z AND NOT gd is high, i.e. while the core is weak for this supply; off once running} 1340 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=MSU2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=lMSU2d lab=su}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=lMSU2g lab=pdb}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=lMSU2s lab=VSS}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=lMSU2b lab=VSS}
T {MSU2: opens the injector in power-down (g is high there)} 1640 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 0 {name=MSN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=lMSN1d lab=sn1}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=lMSN1g lab=pd}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=lMSN1s lab=VDD}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=lMSN1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -350 0 0 {name=MSN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -320 0 1 {name=lMSN2d lab=sn2}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=lMSN2g lab=zb}
C {devices/lab_pin.sym} 2320 -380 0 1 {name=lMSN2s lab=sn1}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=lMSN2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -350 0 0 {name=MSN3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -320 0 1 {name=lMSN3d lab=n1}
C {devices/lab_pin.sym} 2580 -350 0 0 {name=lMSN3g lab=gd}
C {devices/lab_pin.sym} 2620 -380 0 1 {name=lMSN3s lab=sn2}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=lMSN3b lab=VDD}
T {MSN1..MSN3: the injector's second leg, into n1 from VDD while pd is low, z high and gd low (the injector's own condition, in
series, no extra gate). MSU alone charges n1 (74 um2 of M1, M2A and MF gates) only through M3's copy, so n1 lagged vbias:
vbias sat at its floor until n1 reached MF's trip, and the reference's current then fell back from 11 times its final value
(ss_cold, extracted) with vbias's slow settling, z held low by MF until it had. With n1 charged at once, MF trips and stops the injector sooner.
Minimum W, L=0.5: at W=0.84 the current after bg fell to 0.56 of its final value at ss_cold} 1940 -290 0 0 0.15 0.15 {}
T {---- supply good: z high while VDD > about 1.45 V ----} 0 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MD1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMD1d lab=md1}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMD1g lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMD1s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMD1b lab=VDD}
T {MD1..MD4: hvt stack from VDD, gate at VSS, W/L = 0.42/80 in all. It passes MF's current (about 0.25 I) at VSG of about 1.45 V,
where this device is nearly free of temperature and process (1.44 to 1.46 V over the corners on the startup bench, extracted): the supply-good level,
above the comparator's lowest supply and below 1.55 V. With the core off (MF off) z rises and the injector fires} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 0 0 0 {name=MD2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 1 {name=lMD2d lab=md2}
C {devices/lab_pin.sym} 680 0 0 0 {name=lMD2g lab=VSS}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lMD2s lab=md1}
C {devices/lab_pin.sym} 720 0 0 1 {name=lMD2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MD3
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMD3d lab=md3}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMD3g lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMD3s lab=md2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMD3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MD4
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 1 {name=lMD4d lab=z}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lMD4g lab=VSS}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=lMD4s lab=md3}
C {devices/lab_pin.sym} 1320 0 0 1 {name=lMD4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MF
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMFd lab=z}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMFg lab=n1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMFs lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMFb lab=VSS}
T {MF: copy of M1 at a quarter width (about 0.25 I): the current the stack must exceed; W=1 puts the level near 1.45 V} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MZPU
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 30 0 1 {name=lMZPUd lab=z}
C {devices/lab_pin.sym} 1880 0 0 0 {name=lMZPUg lab=pdb}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=lMZPUs lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 1 {name=lMZPUb lab=VDD}
T {MZPU: z high in power-down, so the injector fires as pd falls} 1840 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MZLK
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lMZLKd lab=z}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lMZLKg lab=VSS}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lMZLKs lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lMZLKb lab=VSS}
T {MZLK: off-state leaker (pA to 1 nA): z low at a supply too low for any device to act} 2140 60 0 0 0.15 0.15 {}
T {---- current good: gd high while V(vr) > about n UT ln 2, about 0.6 of its design value ----} 0 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MCT1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 430 0 1 {name=lMCT1d lab=ct1}
C {devices/lab_pin.sym} 80 400 0 0 {name=lMCT1g lab=vbias}
C {devices/lab_pin.sym} 120 370 0 1 {name=lMCT1s lab=VDD}
C {devices/lab_pin.sym} 120 400 0 1 {name=lMCT1b lab=VDD}
T {MCT1, MCT2: tail, two narrow copies in series, about 0.3 I: decides within a few hundred ns, small share of the 0.6 uA} 40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MCT2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMCT2d lab=s}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMCT2g lab=vbias}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMCT2s lab=ct1}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMCT2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPA1
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 430 0 1 {name=lMPA1d lab=yb}
C {devices/lab_pin.sym} 680 400 0 0 {name=lMPA1g lab=vr}
C {devices/lab_pin.sym} 720 370 0 1 {name=lMPA1s lab=s}
C {devices/lab_pin.sym} 720 400 0 1 {name=lMPA1b lab=VDD}
T {MPA1 (W=8 nf=2, two fingers of the 4/4 unit; gate vr) against MPB (gate VSS): 2 : 1 in weak inversion; 16 um2 a finger for matching} 640 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPB
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 430 0 1 {name=lMPBd lab=a}
C {devices/lab_pin.sym} 1280 400 0 0 {name=lMPBg lab=VSS}
C {devices/lab_pin.sym} 1320 370 0 1 {name=lMPBs lab=s}
C {devices/lab_pin.sym} 1320 400 0 1 {name=lMPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNA
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMNAd lab=a}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMNAg lab=a}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMNAs lab=ns}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMNAb lab=VSS}
T {MNA, MNB: 1:1 mirror, diode on MPB's side: a starved pair (low VDD) reads as current low} 1540 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MNB
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 370 0 1 {name=lMNBd lab=yb}
C {devices/lab_pin.sym} 1880 400 0 0 {name=lMNBg lab=a}
C {devices/lab_pin.sym} 1920 430 0 1 {name=lMNBs lab=ns}
C {devices/lab_pin.sym} 1920 400 0 1 {name=lMNBb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 370 0 1 {name=lMNSd lab=ns}
C {devices/lab_pin.sym} 2180 400 0 0 {name=lMNSg lab=pdb}
C {devices/lab_pin.sym} 2220 430 0 1 {name=lMNSs lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=lMNSb lab=VSS}
T {MNS: opens the mirror in power-down, so yb can sit at VDD with no current; a few mV in use, common to both} 2140 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MYBPU
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 430 0 1 {name=lMYBPUd lab=yb}
C {devices/lab_pin.sym} 2480 400 0 0 {name=lMYBPUg lab=pdb}
C {devices/lab_pin.sym} 2520 370 0 1 {name=lMYBPUs lab=VDD}
C {devices/lab_pin.sym} 2520 400 0 1 {name=lMYBPUb lab=VDD}
T {MYBPU: yb high (current low) in power-down: no early bg as pd falls} 2440 460 0 0 0.15 0.15 {}
T {---- gd = current good, to the rails ----} 0 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 800 0 0 {name=MG
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 770 0 1 {name=lMGd lab=gd}
C {devices/lab_pin.sym} 80 800 0 0 {name=lMGg lab=yb}
C {devices/lab_pin.sym} 120 830 0 1 {name=lMGs lab=VSS}
C {devices/lab_pin.sym} 120 800 0 1 {name=lMGb lab=VSS}
T {MG: low-threshold, pulls gd low while yb (current low) is up, even when a starved pair lifts yb only to 0.4 V at a low supply} 40 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MGD1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 830 0 1 {name=lMGD1d lab=gd1}
C {devices/lab_pin.sym} 380 800 0 0 {name=lMGD1g lab=vbias}
C {devices/lab_pin.sym} 420 770 0 1 {name=lMGD1s lab=VDD}
C {devices/lab_pin.sym} 420 800 0 1 {name=lMGD1b lab=VDD}
T {MGD1, MGD2: pull-up of gd, about 0.3 I; conducts only while the current is low (MG on)} 340 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MGD2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 830 0 1 {name=lMGD2d lab=gd}
C {devices/lab_pin.sym} 680 800 0 0 {name=lMGD2g lab=vbias}
C {devices/lab_pin.sym} 720 770 0 1 {name=lMGD2s lab=gd1}
C {devices/lab_pin.sym} 720 800 0 1 {name=lMGD2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MGDPD
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=lMGDPDd lab=gd}
C {devices/lab_pin.sym} 980 800 0 0 {name=lMGDPDg lab=pd}
C {devices/lab_pin.sym} 1020 830 0 1 {name=lMGDPDs lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=lMGDPDb lab=VSS}
T {MGDPD: gd low in power-down} 940 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MGDLK
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 770 0 1 {name=lMGDLKd lab=gd}
C {devices/lab_pin.sym} 1280 800 0 0 {name=lMGDLKg lab=VSS}
C {devices/lab_pin.sym} 1320 830 0 1 {name=lMGDLKs lab=VSS}
C {devices/lab_pin.sym} 1320 800 0 1 {name=lMGDLKb lab=VSS}
T {MGDLK: off-state leaker: gd low while the core and its copies are off} 1240 860 0 0 0.15 0.15 {}
T {---- g = z AND NOT gd (injector on while the core is weak for this supply); zb = NOT z, zc = NOT zb ----} 0 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1200 0 0 {name=MZBN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1170 0 1 {name=lMZBNd lab=zb}
C {devices/lab_pin.sym} 80 1200 0 0 {name=lMZBNg lab=z}
C {devices/lab_pin.sym} 120 1230 0 1 {name=lMZBNs lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 1 {name=lMZBNb lab=VSS}
T {logic: minimum width, L=0.5 for low leakage at 85 C; static current zero.
MZBN, MZBP: z's only load, drawn beside the stack's end with MF, MZLK and MZPU, so that z (a node that the stack charges with
a few nA after start-up) carries no long wire; zb and zc, driven, run to the gates. MZBN is lvt: its lower switching point
reads z high sooner on that slow rise (bg 0.08 us sooner at ss_cold, extracted; the level on a slow ramp 2 to 4 mV lower)} 40 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MZBP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lMZBPd lab=zb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lMZBPg lab=z}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lMZBPs lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lMZBPb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MGP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1230 0 1 {name=lMGP1d lab=gp1}
C {devices/lab_pin.sym} 680 1200 0 0 {name=lMGP1g lab=zb}
C {devices/lab_pin.sym} 720 1170 0 1 {name=lMGP1s lab=VDD}
C {devices/lab_pin.sym} 720 1200 0 1 {name=lMGP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MGP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=lMGP2d lab=g}
C {devices/lab_pin.sym} 980 1200 0 0 {name=lMGP2g lab=gd}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=lMGP2s lab=gp1}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=lMGP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MGN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=lMGN1d lab=g}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=lMGN1g lab=zb}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=lMGN1s lab=VSS}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=lMGN1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MGN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lMGN2d lab=g}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lMGN2g lab=gd}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lMGN2s lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lMGN2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MZCN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=lMZCNd lab=zc}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=lMZCNg lab=zb}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=lMZCNs lab=VSS}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=lMZCNb lab=VSS}
T {MZCN, MZCP: zc = NOT zb, the NAND's copy of z, made next to the NAND (minimum, L=0.5), so that z drives one inverter only} 1840 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MZCP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=lMZCPd lab=zc}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=lMZCPg lab=zb}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=lMZCPs lab=VDD}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=lMZCPb lab=VDD}
T {---- bg = z AND gd AND NOT pd (z as zc) ----} 0 1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1570 0 1 {name=lMN1d lab=o1}
C {devices/lab_pin.sym} 80 1600 0 0 {name=lMN1g lab=zc}
C {devices/lab_pin.sym} 120 1630 0 1 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 120 1600 0 1 {name=lMN1b lab=VSS}
T {MN1..MN3, MP1..MP3: NAND3 into nb; minimum width, L=0.5 for leakage} 40 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1570 0 1 {name=lMN2d lab=o2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=lMN2g lab=gd}
C {devices/lab_pin.sym} 420 1630 0 1 {name=lMN2s lab=o1}
C {devices/lab_pin.sym} 420 1600 0 1 {name=lMN2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MN3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1570 0 1 {name=lMN3d lab=nb}
C {devices/lab_pin.sym} 680 1600 0 0 {name=lMN3g lab=pdb}
C {devices/lab_pin.sym} 720 1630 0 1 {name=lMN3s lab=o2}
C {devices/lab_pin.sym} 720 1600 0 1 {name=lMN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=lMP1d lab=nb}
C {devices/lab_pin.sym} 980 1600 0 0 {name=lMP1g lab=zc}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=lMP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=lMP2d lab=nb}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=lMP2g lab=gd}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=lMP2s lab=VDD}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=lMP2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MP3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=lMP3d lab=nb}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=lMP3g lab=pdb}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=lMP3s lab=VDD}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=lMP3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MON
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=lMONd lab=bg}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=lMONg lab=nb}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=lMONs lab=VSS}
C {devices/lab_pin.sym} 1920 1600 0 1 {name=lMONb lab=VSS}
T {MON, MOP: output inverter, twice minimum width to drive the glue and the sequencer's input, a few fF, in ns} 1840 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=MOP
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1630 0 1 {name=lMOPd lab=bg}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=lMOPg lab=nb}
C {devices/lab_pin.sym} 2220 1570 0 1 {name=lMOPs lab=VDD}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=lMOPb lab=VDD}
T {---- no wire loads: this cell is drawn in me_core (layout/me_core.tcl), whose extraction gives its wires' capacitance;
the ideal capacitors Cw1..Cw14 that stood here for them were removed, since LVS refuses ideal elements ----} 0 1850 0 0 0.4 0.4 {}
