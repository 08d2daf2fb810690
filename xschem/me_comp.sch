v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_comp: hysteretic comparator of muster-edge (hand-written xschem schematic).
PMOS input pair (inp on the x1 side, inn on the x2 side) into NMOS diode loads (MD on x1, ME on x2) with
cross-coupled NMOS (MF: x2 drives x1, MG: x1 drives x2) of ratio alpha = 10/6 by finger count; a swing clamp MX1/MX2
between the latch nodes with its bias stack (MQ1..MQ4, MV1, MV2); a current-mirror second stage (M7..M10) to out2;
a starved inverter (MU1..MU4) to out. out is high when inp > inn.
Trip relation (the width is not the square-law one): a side's latch node lets go when its pair current exceeds alpha
times the other side's, so without the clamp each trip point lies (Id/gm) ln(alpha) from zero, with Id/gm of the pair
at the trip (moderate inversion: 56 mV at the trip, from 56.7 mV simulated without MX1/MX2 at tt = 2 * 56 mV *
ln(10/6)). The clamp holds the low latch node about 0.16 V under the high one
(instead of 20 mV over VSS), and its residual current at the trip lets each side go early by a share that falls as
exp(-Vc/(2 n Ut)), Vc the clamp's distance: here about 43% of the width. Vc is set by ratios of currents and of like
devices (see the clamp's note), so that share holds over process and temperature and the width stays about PTAT:
30.3 to 37.0 mV over tt, ss_cold, ff_hot and the three common modes (comp bench, schematic), 27.0 to 41.3 mV at every
crossing of crossings/macro.toml. Square law would need the pair in strong inversion; weak inversion 2 n Ut ln(alpha)
underestimates (the pair is not that deep).
Decision (comp bench: steps driven directly past this run's own trip points, to cmp through VDD/2, schematic): at 10 mV
overdrive 0.269 to 0.281 us at tt, 0.287 to 0.300 us at ss_cold, 0.254 to 0.271 us at ff_hot over 0.1, 0.65, 0.05 V
common mode, rising and falling; at 5 mV at most 0.404 us; over 30 mismatch samples a corner at most 0.343 us at 10 mV
(ss_cold), 0.458 us at 5 mV. The first sizes (no clamp, lvt loads, five tail units) took 0.95 us at tt and 1.52 us extracted.
Why: the latch node that rises must charge its gate load over the distance between the latch's two levels, on the
excess of its pair current over what the cross device sinks (about 13% of the tail at 10 mV). The clamp cuts that
distance from about 0.37 V to 0.16 V; nfet_01v8 loads (Avt 3.36 against 5.46 mV um) carry the same matching on 2.6
times less gate area; seven tail units give 40% more current.
Headroom at low input: the pair's source sits at the input plus its Vsg and the high latch node at the loads' Vgs; the
pair needs about 0.1 V between them or it leaves saturation and the width shrinks. Worst at fs, hot, 1.6 V, where the
kit moves pfet_01v8_lvt's |Vth| down by about 0.155 V: tail minus the high node 0.117 V at 0.05 V input (.op of the
development deck), width 27.0 mV there against 34.1 at 0.1 V. The nfet_01v8 loads stand 0.1 V higher than lvt ones;
their short wide unit (W=4 L=0.5) and the pair at W/L 2.67 (more Vsg than at 4.5) win it back. At 1.35 V of supply
(fs, 85 C, the level where the reference reports good there) the pair's body effect falls and 0.05 V input keeps only
11.9 mV of width (comp bench, --at vdd=1.35); 0.1 and 0.65 V keep 28.4 and 41.1 mV.
Offset (schematic mismatch, 30 samples): sigma 1.65 mV at tt (1.67 ss_cold, 1.63 ff_hot); expected 1.73 mV from the
sensitivities (offset per mV of each device's delvto times the kit's A/sqrt(W L)): pair 0.90 to 0.93, each load 0.68 to
0.84, clamp and bias under 0.02 mV/mV. Hysteresis over the 90 samples 25.4 to 42.3 mV, margin at least 11.5 mV.
preset high: MS1 holds x1 low (the out-high state of the latch) and MS3 holds out2 low (out high), so no node
floats in power-down; with vbias at VDD the tail and the clamp bias are off and no branch conducts, vb sinks through
MV1, MV2 (me_core with pd and preset high, .op: 63 pA at tt and 0.34 nA at ff_hot, me_ref included; 57 pA and 0.41 nA before).
Supply current (tail, clamp bias, second stage and buffer; transient of a development deck, tt): 1.07 uA with out
high, 1.21 uA with out low (1.40 and 1.58 uA at ff_hot); the first sizes drew 0.74 and 0.90 uA. The macro while
counting (power bench, tt, all schematic): 3.248 uA, 2.908 uA with the first sizes.} -300 -1560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -860 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -820 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -780 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -300 -740 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -300 -700 0 0 {name=p6 lab=preset}
C {devices/iopin.sym} -300 -660 0 0 {name=p7 lab=out}
T {MT1: tail, seven fingers of the reference's unit pfet_01v8 W=1 L=8 (W=7 nf=7: 7 x I_unit, about 1.03 uA at tt; one
device rather than seven copies: the same area and mismatch, fewer devices for every carrier step of the macro's benches).
Seven units (five before) buy decision speed inside the active budget (with the clamp bias, the macro draws 0.34 uA more
while counting than with the first sizes); the unit's Vdsat (about 0.2 V) leaves the tail in saturation at 0.65 V input, 1.6 V, -20 C.} 100 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -860 0 0 {name=MT1 W=7 L=8 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -890 0 1 {name=lMT1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -860 0 0 {name=lMT1g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 120 -830 0 1 {name=lMT1d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -860 0 1 {name=lMT1b sig_type=std_logic lab=VDD}
T {MA1 (inp) and MB1 (inn): input pair, pfet_01v8_lvt W=20 L=7.5 nf=8 (four units of W=5 nf=2 a side as fingers, for a
common centroid when drawn; one device a side in the netlist, the same area and mismatch draw as the units' average).
lvt because a 1.8 V pfet needs 1.03 V of Vsg at ss_cold and 0.65 V input leaves it 0.95 V; the lvt needs 0.65 V.
Body at VDD: the body effect raises Vsg at low input. W/L = 2.67 (4.5 before): more Vsg for the headroom over the
nfet_01v8 loads (see the headroom note); W/L 2 (18/9) had 0.02 V more at fs but 18% more input capacitance; W/L 3
(22/7.3) left 12 to 20 mV of width at 0.05 V input at fs, hot (development decks). Area 150 um2 a side (161 before): Avt 10.9 mV um gives 0.89 mV a device,
1.2 mV of offset sigma from the pair; L=7.5 keeps the drawn row inside the comparator's width.
Input capacitance (AC at 1 MHz, tt, .op with the latch set, inputs 30 mV apart): 259 to 270 fF at 0.1 V common mode,
289 to 300 fF at 0.65 V, against 248 to 258 and 277 to 288 fF with the first sizes (+5%).} 100 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -560 0 0 {name=MA1 W=20 L=7.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=lMA1s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -560 0 0 {name=lMA1g sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMA1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -560 0 1 {name=lMA1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -560 0 0 {name=MB1 W=20 L=7.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 1 {name=lMB1s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -560 0 0 {name=lMB1g sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMB1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 920 -560 0 1 {name=lMB1b sig_type=std_logic lab=VDD}
T {MD1 (x1) and ME1 (x2): diode loads, nfet_01v8 W=24 L=0.5 nf=6 (six fingers of the W=4 L=0.5 unit) a side.
nfet_01v8 rather than lvt: Avt 3.36 against 5.46 mV um, so the same matching on 2.6 times less gate area on the latch
nodes (the decision charges that area). The unit is short and wide (W/L 8) to lower the loads' Vgs (about 0.47 V at
tt) for the pair's headroom at low input: against five W=4 L=0.75 units a side (alpha 8/5) it gains 0.008 V at fs, hot
and 10% of the decision for 5% more offset (1.65 expected; development decks). 12 um2 of diode and 20 um2 of
cross-coupled gate a side: offset sigma expected 1.73 mV and hysteresis spread 2.1 mV (sensitivities, tt), inside the
2.0 mV budget with the pair.} 100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MD1 W=24 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=lMD1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=lMD1g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=lMD1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -300 0 1 {name=lMD1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=ME1 W=24 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=lME1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=lME1g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=lME1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=lME1b sig_type=std_logic lab=VSS}
T {MF1 (drain x1, gate x2) and MG1 (drain x2, gate x1): cross-coupled, nfet_01v8 W=40 L=0.5 nf=10, ten fingers of the
same W=4 L=0.5 unit as the diodes, so alpha = 10/6 by finger count. Same unit as the diodes so the ratio holds at any
inversion level and each side's diodes and cross devices can be interdigitated. alpha 1.67 (10/7 before) gives the
latch more loop gain for its regeneration; the clamp takes back the width it adds.} 100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MF1 W=40 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=lMF1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 -60 0 0 {name=lMF1g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMF1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -60 0 1 {name=lMF1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MG1 W=40 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=lMG1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=lMG1g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=lMG1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=lMG1b sig_type=std_logic lab=VSS}
T {M7, M8: second stage, nfet_01v8 W=7 L=0.5 on the latch nodes: the loads' type, whose Vgs they copy; W/L 14 against
the diodes' 48 gives about 0.14 uA at tt, and only in the out-low state: in the out-high state x1 is at the clamp level,
0.16 V under x2, and M7 passes about 1% of that. L=0.5 for current on little gate (3.5 um2): 5% of the decision at
W=7 L=0.5 against W=3.5 L=1 (development deck). M8's drain is out2.} 100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M7 W=7 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=lM7d sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 200 0 0 {name=lM7g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 230 0 1 {name=lM7s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=lM7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 W=7 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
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
T {MX1, MX2: swing clamp between the latch nodes, nfet_01v8 W=1 L=2, gate at vb; MX1 conducts from x1 to x2 when x2 is the
low node, MX2 the other way. Each holds the low node at vb minus its Vgs, about 0.16 V under the high node (0.15 V at
ss_cold, 0.18 V at ff_hot; .op of a development deck), instead of letting it fall to 20 mV; its current comes from the
high side, so it costs no supply current. At a trip the low node rises and shuts its clamp off exponentially, so the
trip is still the load ratio's, less the share that the clamp's residual current takes (see the trip relation).
Bias: MQ1..MQ4, four of the reference's unit pfet_01v8 W=1 L=8 in series from vbias, about 35 nA at tt, into MV1 (two
load units, W=8 L=0.5 nf=2, diode) under MV2 (nfet_01v8 W=5.5 L=2, diode, like MX in type and length): vb = Vgs(MV1)
+ Vgs(MV2), so the clamp's distance is set by current-density ratios of like devices (MV1 against MD1, MX against MV2)
and tracks the loads over process and temperature. MV2's width sets the width: with the loads at W=4 L=0.75, MV2 at W=4.5
gave 30.6 mV at tt and 28.2 at ss_cold, W=5.5 32.0 and 29.5 (development decks); W=5.5 centres the corners and the
samples in 22 to 45 mV with the final loads too (32.6 mV at tt, 30.3 to 37.0 over the corners). An lvt MV2
(W=0.6 L=12) let the width fall to 12 mV at ff_hot: its Vt does not track the nfet_01v8 clamp's over temperature.
Matching: the width moves by 0.31 (MV2), 0.38 (MV1) and 0.16 (each MX) mV per mV of Vth; of its expected 2.1 mV spread
the bias and clamp devices make about 0.9 mV in quadrature (sensitivities, tt); MX1 and MX2 move the offset by under
0.02 mV per mV.
With vbias at VDD (power-down) the stack carries nothing and vb sinks to VSS through MV1, MV2: the clamp is off.
In preset the clamp passes the x2 side's current into MS1; out2 stays tied low by MS3.} 2700 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -760 0 0 {name=MX1 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -790 0 1 {name=lMX1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2680 -760 0 0 {name=lMX1g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=lMX1s sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2720 -760 0 1 {name=lMX1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -760 0 0 {name=MX2 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -790 0 1 {name=lMX2d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2880 -760 0 0 {name=lMX2g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2920 -730 0 1 {name=lMX2s sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2920 -760 0 1 {name=lMX2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=MQ1 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=lMQ1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=lMQ1g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=lMQ1d sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2720 -500 0 1 {name=lMQ1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -500 0 0 {name=MQ2 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -530 0 1 {name=lMQ2s sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=lMQ2g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 2920 -470 0 1 {name=lMQ2d sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2920 -500 0 1 {name=lMQ2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -500 0 0 {name=MQ3 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -530 0 1 {name=lMQ3s sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 3080 -500 0 0 {name=lMQ3g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 3120 -470 0 1 {name=lMQ3d sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 3120 -500 0 1 {name=lMQ3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -500 0 0 {name=MQ4 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=lMQ4s sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=lMQ4g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 3320 -470 0 1 {name=lMQ4d sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3320 -500 0 1 {name=lMQ4b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MV2 W=5.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=lMV2d sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=lMV2g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=lMV2s sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=lMV2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=MV1 W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=lMV1d sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=lMV1g sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=lMV1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=lMV1b sig_type=std_logic lab=VSS}
