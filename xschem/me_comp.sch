v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_comp: hysteretic comparator of muster-edge (hand-written xschem schematic).
PMOS input pair (inp on the x1 side, inn on the x2 side) into NMOS diode loads (MD on x1, ME on x2) with
cross-coupled NMOS (MF: x2 drives x1, MG: x1 drives x2) of ratio alpha = 10/7 by finger count; a current-mirror second
stage (M7..M10) to out2; a starved inverter (MU1..MU4) to out. out is high when inp > inn.
Trip relation: a side's latch node lets go when its pair current exceeds alpha times the other side's, so each trip
point is (Id/gm) ln(alpha) from zero and the width is 2 (Id/gm) ln(alpha). At these nanoamp currents the lvt pair is in
moderate inversion: gm/Id of 17.8 /V at balance (Id/gm 56 mV; .op of the schematic, tt, 0.1 V input), so the square-law
relation does not apply and the weak-inversion one with n*Ut (about 37 mV) underestimates; with Id/gm read off the pair
it gives 2 * 56 mV * ln(10/7) = 40 mV against 32.1 mV simulated at tt (the pair's Id/gm falls toward the trip, where one
side carries 10/17 of the tail). alpha = 10/7 was set by simulation (with the first pair, W=40 L=4: 7/5 gave 30 mV,
5/3 gave 45 mV, 10/7 31 mV). The width follows Id/gm of the pair: on the comp bench (with me_ref and me_clamp) it spans
28.2 to 38.4 mV on the schematic and 28.3 to 38.3 mV on the extracted core, over tt, ss_cold, ff_hot and every crossing
of crossings/macro.toml, at 0.1, 0.65 and 0.05 V common mode.
Headroom at low input: the pair's source sits at the input plus its Vsg and its drains at the loads' Vgs; the pair must
keep about 0.1 V between them or it leaves saturation and the width collapses. The worst process is fs, where the kit
moves pfet_01v8_lvt's vth0 by +0.155 V (|Vth| smaller) and the nfets' by +0.027 V. The first sizes (W=40 L=4 pair,
nfet_01v8 loads) left 0.052 V there (fs, 85 C, 1.6 V, 0.05 V input, .op), and the width fell to 3.4 mV; the lvt loads
(0.1 V less Vgs) and the pair at W/L = 4.5 (about 35 mV more Vsg) leave 0.171 V there, and 0.38 V at tt.
preset high: MS1 holds x1 low (the out-high state of the latch) and MS3 holds out2 low (out high), so no node
floats in power-down; with vbias at VDD the tail is off and no branch conducts (me_core with pd and preset high, .op:
57 pA at tt and 0.41 nA at ff_hot, me_ref included; 54 pA and 0.28 nA with the nfet_01v8 loads).
Supply current (.op of the schematic, tail, second stage and buffer): 0.74 uA at tt with out high, 0.89 uA with out low
(0.96 and 1.19 uA at ff_hot), against 1.2 uA.
Decision time (me_core with me_clamp, inputs driven directly at 0.1 V common mode, a step from 40 mV below to 10 mV above
the upper trip point, and from there to 10 mV below the lower one, to cmp through VDD/2; a development deck not kept in
the repository): 0.96 us at tt (1.14 us ss_cold, 0.77 us ff_hot) on the schematic, 1.51 us at tt (1.86, 1.17) on the
extracted core; the first sizes gave 1.14 us and 1.75 us at tt. The plan's 150 ns at 10 mV is missed. The latch nodes
carry about 0.2 pF (the loads' matched gate area and the pair's drains) and must swing about 0.37 V on a few hundred nA;
cutting the load area raises the offset, and more tail current breaks the 1.2 uA budget.} -300 -1560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -860 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -820 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -780 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -300 -740 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -300 -700 0 0 {name=p6 lab=preset}
C {devices/iopin.sym} -300 -660 0 0 {name=p7 lab=out}
T {MT1: tail, five fingers of the reference's unit pfet_01v8 W=1 L=8 (W=5 nf=5: 5 x I_unit, 750 nA at tt; one device
rather than five copies: the same area and mismatch, 4 fewer devices for every carrier step of the macro's benches).
Five units buy decision speed (the latch nodes charge with the pair's current) inside the 1.2 uA budget;
the unit's Vdsat (about 0.2 V) leaves the tail in saturation at 0.65 V input, 1.6 V, -20 C.} 100 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -860 0 0 {name=MT1 W=5 L=8 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -890 0 1 {name=lMT1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -860 0 0 {name=lMT1g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 120 -830 0 1 {name=lMT1d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -860 0 1 {name=lMT1b sig_type=std_logic lab=VDD}
T {MA1 (inp) and MB1 (inn): input pair, pfet_01v8_lvt W=26.8 L=6 nf=8 (four units of W=6.7 nf=2 a side as fingers, for a
common centroid when drawn; one device a side in the netlist, the same area and mismatch draw as the units' average).
lvt because a 1.8 V pfet needs 1.03 V of Vsg at ss_cold and 0.65 V input leaves it 0.95 V; the lvt needs 0.65 V.
Body at VDD: the body effect raises Vsg at low input (0.68 V at 0.05 V input, tt). W/L = 4.5 (10 in the first sizes,
W=40 L=4): the higher current density adds about 35 mV of Vsg at every corner (.op), which keeps the pair's drains below
its source at 0.05 V input at fs (see the headroom note), and at 0.65 V input, 1.6 V, -20 C still leaves the tail 0.22 V
(sf; 0.25 V before); the core keeps its hysteresis at 0.65 V input down to 1.3 V of supply at ss_cold, sf, fs and ss
with passives low, -20 C (core bench, schematic). Area 161 um2 a side, as before: Avt 10.9 mV um gives 1.2 mV of offset
sigma; gm/Id 17.8 /V at 370 nA; two fingers round each drain halve the junction on the latch nodes; L=6 keeps the drawn
row of ten fingers inside the comparator's 68 um.
Cost: about 0.25 pF on each input (AC at 1 MHz, tt: 255 fF; 236 fF at W=40 L=4).} 100 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -560 0 0 {name=MA1 W=26.8 L=6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=lMA1s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -560 0 0 {name=lMA1g sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMA1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -560 0 1 {name=lMA1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -560 0 0 {name=MB1 W=26.8 L=6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 1 {name=lMB1s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -560 0 0 {name=lMB1g sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMB1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 920 -560 0 1 {name=lMB1b sig_type=std_logic lab=VDD}
T {MD1 (x1) and ME1 (x2): diode loads, nfet_01v8_lvt W=14 L=1.5 nf=7 (seven fingers of the W=2 unit) a side. lvt for headroom:
Vgs 0.35 V at tt, 0.05 V input (0.46 V as nfet_01v8), about 0.1 V less at every corner, so the pair stays in saturation
down to 0.05 V input at fs (see the headroom note). Cost: lvt matches worse (Avt 5.5 mV um against 3.4): offset sigma
1.74 mV over 30 samples at tt on the schematic (1.53 mV with nfet_01v8 loads), 1.69 to 1.73 mV extracted at the three
corners, inside 2.5 mV, over the plan's 1.5. 21 um2 of diode and 30 um2 of cross-coupled gate a side; that same gate
area on each latch node sets the decision time, so it was not raised to win the offset back (1 um2 units gave 2.4 mV).} 100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -300 0 0 {name=MD1 W=14 L=1.5 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=lMD1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=lMD1g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=lMD1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -300 0 1 {name=lMD1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=ME1 W=14 L=1.5 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=lME1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=lME1g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=lME1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=lME1b sig_type=std_logic lab=VSS}
T {MF1 (drain x1, gate x2) and MG1 (drain x2, gate x1): cross-coupled, nfet_01v8_lvt W=20 L=1.5 nf=10, ten fingers of the
same W=2 L=1.5 lvt unit as the diodes, so alpha = 10/7 by finger count (hysteresis 32.1 mV at tt). Same unit as the diodes so
the ratio holds at any inversion level and each side's diodes and cross devices can be interdigitated.} 100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MF1 W=20 L=1.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=lMF1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 -60 0 0 {name=lMF1g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMF1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -60 0 1 {name=lMF1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -60 0 0 {name=MG1 W=20 L=1.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=lMG1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=lMG1g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=lMG1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=lMG1b sig_type=std_logic lab=VSS}
T {M7, M8: second stage, nfet_01v8_lvt W=3.5 L=1 on the latch nodes: lvt like the loads whose Vgs they copy; W/L 3.5 against
the diodes' 9.3 gives 150 nA at tt (.op; W=4 gave 180 nA, 166 nA with the nfet_01v8 loads), and only in the out-low
state: in the out-high state x1 is low and M7 is off. Small gate area (3.5 um2) beside the 51 um2 of the loads.
M8's drain is out2.} 100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M7 W=3.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=lM7d sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 200 0 0 {name=lM7g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 230 0 1 {name=lM7s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=lM7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M8 W=3.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=lM8d sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 280 200 0 0 {name=lM8g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 230 0 1 {name=lM8s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=lM8b sig_type=std_logic lab=VSS}
T {M9 (diode), M10: PMOS mirror of the second stage, pfet_01v8 W=1 L=1, 1:1; short enough
to slew out2 (about 10 fF) through VDD/2 in tens of ns at 100-300 nA.} 100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=M9 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 410 0 1 {name=lM9s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 440 0 0 {name=lM9g sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 120 470 0 1 {name=lM9d sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 120 440 0 1 {name=lM9b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M10 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=lM10s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 440 0 0 {name=lM10g sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 320 470 0 1 {name=lM10d sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 320 440 0 1 {name=lM10b sig_type=std_logic lab=VDD}
T {MS1 (x1), MS2 (x2, gate at VSS), MS3 (out2): preset switches, nfet_01v8 W=0.42 L=0.5. MS1 and MS3 sink
at most the side current; L=0.5 keeps their off-leakage (pA) negligible beside 100 nA. MS2 is never on: it gives x2 the
same junction and overlap load as MS1 gives x1.} 700 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=lMS1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 680 200 0 0 {name=lMS1g sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 720 230 0 1 {name=lMS1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=lMS1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MS2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=lMS2d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 880 200 0 0 {name=lMS2g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 230 0 1 {name=lMS2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=lMS2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MS3 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=lMS3d sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1080 200 0 0 {name=lMS3g sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1120 230 0 1 {name=lMS3s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=lMS3b sig_type=std_logic lab=VSS}
T {MU1, MU2: buffer inverter, minimum W=0.42 L=0.15, so out2 carries only about 1 fF of gate. MU3 (gate at VSS) and
MU4 (gate at VDD), W=0.42 L=8, always on, starve it: each passes about 1 uA at most, so the crowbar while out2 slews
stays near 1 uA for tens of ns; out still swings rail to rail (no bias needed, so out is high in power-down).} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MU3 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 1 {name=lMU3s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 440 0 0 {name=lMU3g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 470 0 1 {name=lMU3d sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 720 440 0 1 {name=lMU3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 1 {name=lMU1s sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 880 440 0 0 {name=lMU1g sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 920 470 0 1 {name=lMU1d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 440 0 1 {name=lMU1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 410 0 1 {name=lMU2d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 440 0 0 {name=lMU2g sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1120 470 0 1 {name=lMU2s sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1120 440 0 1 {name=lMU2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MU4 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=lMU4d sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1280 440 0 0 {name=lMU4g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 470 0 1 {name=lMU4s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 440 0 1 {name=lMU4b sig_type=std_logic lab=VSS}
T {No wire estimates: this cell is drawn in me_core (layout/me_core.tcl), whose extraction gives its wires' capacitance;
the ideal capacitors Cw1..Cw10 that stood here for them were removed, since LVS refuses ideal elements.} 1500 320 0 0 0.2 0.2 {}
