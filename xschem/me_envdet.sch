v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_envdet: threshold-tracking envelope detector of muster-edge (hand-written xschem schematic; connections by net labels).
rf reaches x through Cc. Rb holds x's mean at vb, the gate-source voltage of Mr, a diode-connected replica of M1's fingers fed with Ib,
so M1 (gate = drain = x, source = env) idles just below conduction at every corner and temperature, and the carrier's crests drive it.
R1 || C1 from env to VSS: R1 C_env about 76 ns, C_env = C1 + M1's source side + R1's and R2's near ends + wire + the comparator's
0.25 pF (that load is in the bench, not here). Ib is a copy of the reference's unit current (one unit tap on vbias) scaled x6 here,
enabled by bg. Mc is the designed DC path for large carriers: from VSS into x at the carrier's troughs.
Power-down (vbias at VDD, bg low): no branch conducts; vb sinks to VSS; with no carrier x and env sink to VSS too; with one,
Mc holds x's trough and M1 still lifts env, the carrier feeding both: no current comes from VDD.
Figures: benches/envdet.sp at tt / ss_cold / ff_hot (signoff sim signoff/muster_edge.toml envdet) unless a line names another run:
step at 400 mV, 80%: 79.3 / 77.2 / 79.3 mV; env at 0.8 V peak 428 / 349 / 514 mV; Ib 0.86 / 0.67 / 1.13 uA; the detector's whole
supply current 1.15 / 0.89 / 1.51 uA with the carrier off and 1.14 / 0.88 / 1.50 uA at 0.8 V peak; in power-down, carrier off,
0.27 / 0.26 / 0.28 nA.} 40 -1240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -960 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 60 -920 0 0 {name=p3 lab=rf}
C {devices/iopin.sym} 60 -880 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} 60 -840 0 0 {name=p5 lab=bg}
C {devices/iopin.sym} 60 -800 0 0 {name=p6 lab=env}
T {---- bias copy: one unit tap on vbias, x1 NMOS mirror, x6 PMOS mirror into vb; enabled by bg ----} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MPT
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
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMPTd lab=ta}
C {devices/lab_pin.sym} 80 -560 0 0 {name=lMPTg lab=vbias}
C {devices/lab_pin.sym} 120 -590 0 1 {name=lMPTs lab=VDD}
C {devices/lab_pin.sym} 120 -560 0 1 {name=lMPTb lab=VDD}
T {MPT: the tap, ONE copy of the reference's unit (pfet_01v8 W=1 L=8, source at VDD): I_unit, 148 nA at tt
(114 ss_cold, 195 ff_hot); adds one unit's gate, about 70 fF by hand, to vbias} 40 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=MEN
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
C {devices/lab_pin.sym} 420 -590 0 1 {name=lMENd lab=ta}
C {devices/lab_pin.sym} 380 -560 0 0 {name=lMENg lab=bg}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lMENs lab=na}
C {devices/lab_pin.sym} 420 -560 0 1 {name=lMENb lab=VSS}
T {MEN: enable switch in the tap's leg: no current before bg, so the
reference's start-up overshoot on vbias never reaches vb or env (env rises
straight to its idle level: env_wake_mv equals env_idle_mv at every corner);
minimum width, L=0.5 (leakage at 85 C)} 340 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=MNA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -590 0 1 {name=lMNAd lab=na}
C {devices/lab_pin.sym} 680 -560 0 0 {name=lMNAg lab=na}
C {devices/lab_pin.sym} 720 -530 0 1 {name=lMNAs lab=VSS}
C {devices/lab_pin.sym} 720 -560 0 1 {name=lMNAb lab=VSS}
T {MNA, MNB: 1:1 NMOS mirror: x1 keeps the PMOS diode's leg at one I_unit, the least
overhead for a x6 copy. W=1 L=8, the reference's unit shape: moderate inversion at 148 nA
(gm/Id about 13 /V by hand) and 8 um2 each: sigma(VT) 1.7 mV for the pair from the kit's
mismatch coefficient (3.36 mV um), about 2.2% of Ib (by hand, not simulated)} 640 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -560 0 0 {name=MNB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=lMNBd lab=nb}
C {devices/lab_pin.sym} 980 -560 0 0 {name=lMNBg lab=na}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=lMNBb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -560 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 1320 -590 0 1 {name=lMOFFd lab=na}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=lMOFFg lab=bgb}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=lMOFFs lab=VSS}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=lMOFFb lab=VSS}
T {MOFF: holds na at VSS while bg is low, so the
mirror's gates never float; minimum, L=0.5} 1240 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=MPA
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
C {devices/lab_pin.sym} 1620 -530 0 1 {name=lMPAd lab=nb}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=lMPAg lab=nb}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=lMPAs lab=VDD}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=lMPAb lab=VDD}
T {MPA, MPB: 1:6 PMOS mirror into vb, units W=1 L=8 as the reference's (MPB six fingers of MPA).
x6: Ib = 6 I_unit, 0.89 uA at tt (0.69 ss_cold, 1.17 ff_hot), the detector's whole idle current 8 I_unit.
At the cold corners the step is capped by Ib R1 (env at 0.4 V peak within 10% of it), so Ib sets the step there:
x6 keeps it at least 77 mV at every crossing; x8 (1.2 uA at tt) was the first cut, and x7 gave about 8 mV more
at fs, -20 C, 1.6 V for 1/8 more current (development decks). Mismatch by hand: MPA against MPB 2.2 mV
(5.86 mV um), about 1.7% of Ib; with the tap against the reference's unit (2.3%) and the NMOS pair (2.2%)
Ib's sigma is about 3.6%. bg rising to Ib within 10%: 1.0 / 1.4 / 0.8 us (bias_us at tt / ss_cold / ff_hot).} 1540 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -560 0 0 {name=MPB
W=6
L=8
nf=6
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
C {devices/lab_pin.sym} 1920 -530 0 1 {name=lMPBd lab=vb}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=lMPBg lab=nb}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=lMPBs lab=VDD}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=lMPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -560 0 0 {name=MIN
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
C {devices/lab_pin.sym} 2220 -590 0 1 {name=lMINd lab=bgb}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=lMINg lab=bg}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=lMINs lab=VSS}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=lMINb lab=VSS}
T {MIN, MIP: bg's inverter for MOFF; minimum width,
L=0.5 for low leakage at 85 C (as the reference's logic)} 2140 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -560 0 0 {name=MIP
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
C {devices/lab_pin.sym} 2520 -530 0 1 {name=lMIPd lab=bgb}
C {devices/lab_pin.sym} 2480 -560 0 0 {name=lMIPg lab=bg}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=lMIPs lab=VDD}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=lMIPb lab=VDD}
T {---- level shift: replica Mr, Rb, Cc ----} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -160 0 0 {name=MR
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 120 -190 0 1 {name=lMRd lab=vb}
C {devices/lab_pin.sym} 80 -160 0 0 {name=lMRg lab=vb}
C {devices/lab_pin.sym} 120 -130 0 1 {name=lMRs lab=VSS}
C {devices/lab_pin.sym} 120 -160 0 1 {name=lMRb lab=VSS}
T {MR: the replica, two fingers of M1's shape (W=10 as 2 x 5 um, L=0.15, drawn between M1's fingers): vb is its VGS at Ib and
tracks M1's threshold over process and temperature. M1 has twice Mr's width, and its source sits at env, so it idles at
env_idle/R1, 0.16 to 0.23 uA, with env_idle 29 / 34 / 41 mV (ss_cold / tt / ff_hot). W=2, 4, 5, 8 and 10 tried (development
decks): the step grows as M1 rests further below conduction; one finger (W=5) gave 73 mV at fs, -20 C, 1.6 V, two 77.
Mismatch by hand from the kit's lvt coefficient (5.46 mV um): sigma(VT) of Mr (1.5 um2) against M1 (3 um2) is 5.5 mV.
At the worst crossing (fs, -20 C, 1.6 V; step 75.7 mV) development runs of this bench gave: x's rest 16 mV high (Mr's
3 sigma, a source in series with Rb) 73.8 mV; Ib 16% low (MPB as five units) 65.6 mV; both 62.4 mV. With Ib's sigma
about 3.6% by hand (see MPA, MPB), 3 sigma of each in quadrature takes about 7 mV: about 69 mV left.} 40 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 -160 0 0 {name=RB
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -190 0 0 {name=lRBp lab=vb}
C {devices/lab_pin.sym} 400 -130 0 0 {name=lRBm lab=x}
C {devices/lab_pin.sym} 380 -160 0 0 {name=lRBb lab=VSS}
T {RB: 0.35 x 200 um, about 200 kohm: well under R1, so x's droop (Rb times M1's
extra current) takes little of a step; against 1/gm of Mr (about 40 kohm) it keeps
the carrier off vb. 150k, 200k, 300k tried: 79, 77, 68 mV of step at tt (development
deck, Mr W=4, x6), 100k 67 mV. Rb Cc, 0.2 us, is x's settling and the slow tail after each edge.} 340 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -160 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -190 0 0 {name=lCCt lab=x}
C {devices/lab_pin.sym} 700 -130 0 0 {name=lCCb lab=rf}
T {CC: 22 x 22 um, about 1.0 pF: against x's own capacitance (M1's gate, the junctions and Rb at x, about 40 fF
by hand) it passes about 95% of the carrier. Plates: the kit's pin c1 (the symbol's lower pin) is the BOTTOM plate,
metal 3, here on rf; c0 is the top plate (capm, contacted up to metal 4), here on x. Magic's sky130 extraction writes
the device as "*mimcap *m3", first terminal the capm plate, second the metal-3 plate, and the kit's model puts the
metal-3 plate's series resistance at c1. The bottom plate's capacitance to the substrate is on rf, which the
generator drives, not on x.} 640 -100 0 0 0.15 0.15 {}
T {---- the detector: M1, R1, C1 ----} 1300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -160 0 0 {name=M1
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1420 -190 0 1 {name=lM1d lab=x}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=lM1g lab=x}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=lM1s lab=env}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=lM1b lab=VSS}
T {M1: W=20 L=0.15 as four 5 um fingers, body at VSS. Its width barely moves the step or env's ceiling (W=10, 20,
40 tried at ff, 85 C, passives high: within 2 mV of step, 15 mV of env at 0.8 V; development deck); 20 um keeps
the gate's carrier feedthrough onto env small (env ripple 11 mV p-p at 400 mV, tt). Minimum L: most current for
the gate charge. x is its drain, the shared inner diffusions: the smaller n+ junction at x.} 1340 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -160 0 0 {name=R1
W=0.35
L=183
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -190 0 0 {name=lR1p lab=env}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=lR1m lab=VSS}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=lR1b lab=VSS}
T {R1: 0.35 x 183 um, 183 kohm at tt (kept from the first circuit, so R2 = 10 R1 still
holds R2's load on an edge near 9%): env at 0.8 V is the DC current times R1,
and Ib R1 caps env at 400 mV at the cold corners} 1640 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -160 0 0 {name=C1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -190 0 0 {name=lC1t lab=env}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=lC1b lab=VSS}
T {C1: 8.8 x 8.8 um, about 160 fF, bottom plate (c1) on VSS: the rest of C_env after the comparator's 0.25 pF,
M1's source side, R1's and R2's poly and the wire. Set on the bench's rc_env_ns (R1 C_env measured in power-down,
M1 off): 71 ns with 8 x 8, 75.6 ns with 8.8 x 8.8 at tt (86 ss_cold, 65 ff_hot with the passives' corners).} 1940 -100 0 0 0.15 0.15 {}
T {---- designed DC path for large carriers: channel clamp Mc from VSS ----} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MC
W=8
L=0.5
nf=2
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
C {devices/lab_pin.sym} 420 230 0 1 {name=lMCd lab=x}
C {devices/lab_pin.sym} 380 260 0 0 {name=lMCg lab=VSS}
C {devices/lab_pin.sym} 420 290 0 1 {name=lMCs lab=VSS}
C {devices/lab_pin.sym} 420 260 0 1 {name=lMCb lab=VSS}
T {MC: the clamp, nfet_01v8_lvt W=8 (two fingers) L=0.5, gate and far side at VSS: a diode from VSS into x. At 0.8 V peak
M1 needs env/R1, 1 to 3 uA, against Ib's 0.7 to 1.2 uA: x's trough sinks until Mc conducts (x is then its source) and Mc
feeds the rest from VSS, so the carrier, through Cc, supplies M1's DC current and the supply gives none of it, with the bias
on or off. Without a clamp the rest enters through the n+ junctions at x (x's trough -0.70 V at tt, development runs).
envdet bench at 0.8 V: x_min_mv -490 / -510 / -472 (tt / ss_cold / ff_hot), path_ua 1.76 / 1.13 / 2.77 uA, junctions (jx_na)
1.6 / 0.05 / 47 nA (1.7% of the path at ff_hot); mc_vds_max_v 1.05 / 1.03 / 1.06 V, inside the 1.8 V devices' range. At the 14
crossings (crossings/macro.toml): x_min_mv -461 to -520, path_ua 1.13 to 2.65, jx_na at most 74 nA (4.7% of the path at fs,
85 C), mc_vds_max_v at most 1.08 V.
Gate at VSS, not near vb: Mc holds the trough at an lvt threshold below its gate, and env's ceiling is that trough plus
twice the carrier at x minus M1's drop, so a higher gate lifts env at 0.8 V against the 0.65 V ceiling. Its threshold is
an lvt threshold like M1's, so the ceiling tracks process and temperature. At the crests Mc's gate-source voltage is 0
(its VSS side is then the source): L=0.5 rather than 0.15 keeps that off-state current and DIBL small (mc_idle_na, out of x
at idle: 0.005 / 0.0001 / 0.19 nA, at most 0.23 nA at the crossings, against Ib of 0.7 to 1.1 uA through Rb). W=8: a trough
near -0.5 V with the junctions carrying under 5% of the path at every corner and crossing. x is on the symbol's D pin, the shared inner diffusion (1.16 um2): the
smaller n+ junction at x; the channel is symmetric. At 400 mV peak it carries nA only and leaves the step alone.} 340 320 0 0 0.15 0.15 {}
T {---- wire estimates: nets between blocks only ----} 1300 100 0 0 0.4 0.4 {}
C {devices/capa.sym} 1400 260 0 0 {name=Cw1
m=1
value=5f}
C {devices/lab_pin.sym} 1400 230 0 0 {name=lCw1p lab=env}
C {devices/lab_pin.sym} 1400 290 0 0 {name=lCw1m lab=VSS}
T {Cw1: env from the detector to me_lpf and me_comp} 1340 320 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 260 0 0 {name=Cw2
m=1
value=5f}
C {devices/lab_pin.sym} 1700 230 0 0 {name=lCw2p lab=rf}
C {devices/lab_pin.sym} 1700 290 0 0 {name=lCw2m lab=VSS}
T {Cw2: rf from the rectifier node to Cc} 1640 320 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 260 0 0 {name=Cw3
m=1
value=5f}
C {devices/lab_pin.sym} 2000 230 0 0 {name=lCw3p lab=vbias}
C {devices/lab_pin.sym} 2000 290 0 0 {name=lCw3m lab=VSS}
T {Cw3: vbias from the reference to the tap} 1940 320 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 260 0 0 {name=Cw4
m=1
value=5f}
C {devices/lab_pin.sym} 2300 230 0 0 {name=lCw4p lab=bg}
C {devices/lab_pin.sym} 2300 290 0 0 {name=lCw4m lab=VSS}
T {Cw4: bg from the reference to the enable} 2240 320 0 0 0.15 0.15 {}
