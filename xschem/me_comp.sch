v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_comp: hysteretic comparator of muster-edge (hand-written xschem schematic).
PMOS input pair (inp on the x1 side, inn on the x2 side) into NMOS diode loads (MD1 on x1, ME1 on x2) with
cross-coupled NMOS (MF1: x2 drives x1, MG1: x1 drives x2) of ratio alpha = 18/6 = 3 by finger count; a swing clamp MX1/MX2
between the latch nodes with its bias stack (MQ1..MQ4, MV1, MV2); a current-mirror second stage (M7..M10) to out2;
a starved inverter (MU1..MU4) to out. out is high when inp > inn.
Trip relation (the width is not the square-law one): a side's latch node lets go when its pair current exceeds alpha
times the other side's, so without the clamp each trip point lies (Id/gm) ln(alpha) from zero, with Id/gm of the pair
at the trip (moderate inversion: 47 mV, from 103 mV of width simulated with MX1/MX2 cut off at tt = 2 * 47 mV * ln 3;
116 mV at ff_hot). The clamp holds the low latch node about 0.11 V under the high one (0.10 V at ss_cold, 0.13 V at
ff_hot) and its residual current at the trip lets each side go early: here it takes about 69% of the width. alpha 3
with the clamp taking most of it regenerates faster than alpha 1.67 with the clamp taking 43% (development decks,
same width, same load area), and the clamp's share grows with temperature (see the clamp's note), so the width
stays nearly flat instead of PTAT: 32.0 to 34.5 mV over tt, ss_cold, ff_hot and the three common modes (comp bench,
extracted core; 31.5 to 35.5 mV on the schematic), 28.8 to 38.3 mV at every crossing of crossings/macro.toml
(extracted). Square law would need the pair in strong inversion; weak inversion 2 n Ut ln(alpha) underestimates
(the pair is not that deep).
Decision (comp bench: steps driven directly past this run's own trip points, to cmp through VDD/2): at 10 mV overdrive,
extracted core, 0.397 to 0.429 us at tt, 0.425 to 0.442 us at ss_cold, 0.376 to 0.421 us at ff_hot over 0.1, 0.65,
0.05 V common mode, rising and falling (0.28 to 0.32 us on the schematic); at 5 mV at most 0.529 us; over 30 mismatch
samples a corner at most 0.536 us at 10 mV and 0.622 us at 5 mV (ss_cold). The sizes before these (alpha 10/6, the
output path's PMOS at the top of the comparator) took 0.48 to 0.65 us at 10 mV over the three corners, extracted.
Why: the latch node that rises must charge its load over the latch's swing on the excess of its pair current over
what the cross device sinks; then the second stage must slew out2 on the small difference of M7's and M8's currents.
The clamp cuts the swing to about 0.11 V; the drawn output path is short (out2 and o1 about 7 fF of wire each, 28 and
14 fF before); the cap of each latch node is mostly the loads' gates, which the offset needs. After preset the width
starts near 100 mV (the clamp is off, see MS4) and falls to the above as vb returns, in about 4 us.
Headroom at low input: the pair's source sits at the input plus its Vsg and the high latch node at the loads' Vgs; the
pair needs about 0.1 V between them or it leaves saturation and the width shrinks. Worst at fs, hot, 1.6 V, where the
kit moves pfet_01v8_lvt's |Vth| down by about 0.155 V: width 28.9 mV at 0.05 V input against 34.2 at 0.65 V there
(comp bench, crossings, extracted; 25.8 mV with the sizes before). At 1.35 V of supply (fs, 85 C, the level where the
reference reports good there) 0.05 V input keeps 22.2 mV of width (comp bench, --at vdd=1.35, extracted; 11.9 mV with
the sizes before, schematic).
Offset (30 mismatch samples, extracted core): sigma 1.44 mV at tt (1.47 ss_cold, 1.42 ff_hot); expected 1.50 mV at tt
(1.52 ss_cold, 1.47 ff_hot) from the sensitivities (offset per mV of each device's delvto, by finite differences of
5 mV on the extracted core, times the kit's A/sqrt(W L)): pair 0.90 to 0.92 mV/mV (1.12 mV of the sigma), diodes
0.46 to 0.47, cross devices 0.83 to 0.84 (0.99 mV of the sigma together), clamp, bias, tail and second stage under
0.01 mV/mV. Hysteresis over the 90 samples 28.0 to 40.5 mV (expected sigma 1.96 mV at tt), margin at least 12.3 mV.
(Two earlier drawings, before MS4 and the larger mirror, whose extraction numbered the devices otherwise, drew 1.28 to
1.34 and 1.54 to 1.59 mV of sigma over the same 30 seeds.)
preset high: MS1 holds x1 low (the out-high state of the latch), MS4 holds vb low so that the clamp lets x2 stand
high, and MS3 holds out2 low (out high), so no node floats in power-down and the latch is let go in its state; with
vbias at VDD the tail and the clamp bias are off and no branch conducts, vb sinks through MS4, MV1, MV2 (macro in power-down, power bench, tt, extracted core: 0.673 nA, as before).
Supply current of the comparator (tail, clamp bias, second stage and buffer; end of a transient of a development deck
on the extracted core, tt): 0.91 uA with out high, 1.05 uA with out low (1.19 and 1.37 uA at ff_hot); 1.07 and 1.21 uA
at tt with the sizes before. The macro while counting (power bench, tt, extracted core): 3.008 uA (3.2025 before).} -300 -1560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -860 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -820 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -780 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -300 -740 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -300 -700 0 0 {name=p6 lab=preset}
C {devices/iopin.sym} -300 -660 0 0 {name=p7 lab=out}
T {MT1: tail, six fingers of the reference's unit pfet_01v8 W=1 L=8 (W=6 nf=6: 6 x I_unit, about 0.85 uA at tt; one
device rather than six copies: the same area and mismatch, fewer devices for every carrier step of the macro's benches).
Six units (seven before) for the active budget: the macro draws 3.008 uA while counting (power bench, tt, extracted),
against 3.15; the speed comes from the latch's ratio, the load unit and the short output path instead. Fingers stay
the reference's W=1 unit: 6.5 units as seven W=0.93 fingers fall in another model bin and drew 0.1 uA more (development
deck). The unit's Vdsat (about 0.2 V) leaves the tail in saturation at 0.65 V input, 1.6 V, -20 C.} 100 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -860 0 0 {name=MT1 W=6 L=8 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -890 0 1 {name=lMT1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -860 0 0 {name=lMT1g sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 120 -830 0 1 {name=lMT1d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -860 0 1 {name=lMT1b sig_type=std_logic lab=VDD}
T {MA1 (inp) and MB1 (inn): input pair, pfet_01v8_lvt W=24 L=6.5 nf=4 (two units of W=6 nf=2 a side as fingers, a
common-centroid quad when drawn: AB over BA; one device a side in the netlist, the same area and mismatch draw as the
units' average).
lvt because a 1.8 V pfet needs 1.03 V of Vsg at ss_cold and 0.65 V input leaves it 0.95 V; the lvt needs 0.65 V.
Body at VDD: the body effect raises Vsg at low input. Area 156 um2 a side (150 before): Avt 10.9 mV um gives 0.87 mV a
device, 1.12 mV of offset sigma from the pair. W/L 3.69 (2.67 before): a little less Id/gm, so the loads reach the input
less, and less input capacitance; W=26 L=6 left 25.5 mV of width at 0.05 V input at fs, hot (the sizes before: 25.8),
W=24 L=6.5 26.4 mV (development decks, before the final clamp bias; 28.9 mV in the final run).
Input capacitance (AC at 1 MHz, tt, .op with the latch set, inputs 30 mV apart, development deck): 251 to 262 fF at
0.1 V common mode and 280 to 293 fF at 0.65 V on the schematic (first sizes 248 to 258 and 277 to 288, the sizes before
259 to 270 and 289 to 300); extracted core 270 to 284 and 301 to 316 fF (297 to 312 and 327 to 343 before).} 100 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -560 0 0 {name=MA1 W=24 L=6.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=lMA1s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -560 0 0 {name=lMA1g sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMA1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -560 0 1 {name=lMA1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -560 0 0 {name=MB1 W=24 L=6.5 nf=4 mult=1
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
nodes (the decision charges that area). The unit is short and wide (W/L 8) to lower the loads' Vgs (about 0.44 V at
tt) for the pair's headroom at low input. 12 um2 of diode and 36 um2 of cross-coupled gate a side (12 and 20 before):
the cross devices' area sets the loads' share of the offset, the diodes' share fell with alpha 3 (0.46 mV/mV
against 0.69): loads 0.99 mV of the 1.50 mV expected sigma.} 100 -440 0 0 0.2 0.2 {}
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
T {MF1 (drain x1, gate x2) and MG1 (drain x2, gate x1): cross-coupled, nfet_01v8 W=72 L=0.5 nf=18, eighteen fingers
of the same W=4 L=0.5 unit as the diodes, so alpha = 18/6 = 3 by finger count. Same unit as the diodes so the ratio
holds at any inversion level and each side's diodes and cross devices can be interdigitated. alpha 3 (10/6 before)
gives the latch more loop gain for its regeneration; the clamp takes back the width it adds.} 100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MF1 W=72 L=0.5 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=lMF1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 -60 0 0 {name=lMF1g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMF1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -60 0 1 {name=lMF1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MG1 W=72 L=0.5 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=lMG1d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=lMG1g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=lMG1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=lMG1b sig_type=std_logic lab=VSS}
T {M7, M8: second stage, nfet_01v8 W=14 L=0.5 nf=2 (W=7 fingers) on the latch nodes: the loads' type, whose Vgs they copy;
W/L 28 against the diodes' 48 gives about 70 nA at tt, and only in the out-low state: in the out-high state x1 is at
the clamp level, 0.11 V under x2, and M7 passes about 4% of that. W=14 (7 before): the output path slews out2 on the
difference of M7's and M8's currents. W=7 fingers: as nf=4 (W=3.5 fingers, another model bin) the decision took 0.035 us
longer at ss_cold, as nf=1 0.015 us (development decks). M8's drain is out2.} 100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M7 W=14 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=lM7d sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 80 200 0 0 {name=lM7g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 230 0 1 {name=lM7s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=lM7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 W=14 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=lM8d sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 280 200 0 0 {name=lM8g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 230 0 1 {name=lM8s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=lM8b sig_type=std_logic lab=VSS}
T {M9 (diode), M10: PMOS mirror of the second stage, pfet_01v8 W=1 L=0.5, 1:1; small, so o1 and out2 carry little
gate (W=1 L=1 before); drawn beside M8 in an n-well island of their own with the buffer's PMOS, so out2 and o1 are
short. The mirror's mismatch moves out2's balance against the latch: 40 mV between M9 and M10 took the falling decision
at 10 mV from 0.43 to 0.57 us at ss_cold at W=0.5 L=0.5 (11.7 mV sigma a device), whose 30 samples at ss_cold reached
0.70 us (development decks and comp bench, extracted core); W=1 L=0.5 (twice the area) costs 0.003 us of the nominal
decision.
A ratio other than 1:1 speeds one edge and slows the other (development decks).} 100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 410 0 1 {name=lM9s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 440 0 0 {name=lM9g sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 120 470 0 1 {name=lM9d sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 120 440 0 1 {name=lM9b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=lM10s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 440 0 0 {name=lM10g sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 320 470 0 1 {name=lM10d sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 320 440 0 1 {name=lM10b sig_type=std_logic lab=VDD}
T {MS1 (x1), MS2 (x2, gate at VSS), MS3 (out2), MS4 (vb): preset switches, nfet_01v8 W=0.42 L=0.5. MS1 and MS3 sink
at most the side current, MS4 the clamp bias's 35 nA; L=0.5 keeps their off-leakage (pA) negligible beside 100 nA. MS2 is
never on: it gives x2 the same junction and overlap load as MS1 gives x1. MS4 turns the clamp off while preset is high:
with vb up, MX1/MX2 (W/L 0.5, 0.97 V of gate) tied x2 to x1, so MS1 held both latch nodes near VSS and the latch was let
go balanced, its state left to the release's kickback (the wake bench with these sizes and no MS4: cmp fell 0.85 us after
arm at tt with the carrier off, and valid never rose). With MS4, x2 stands at its diode's level (0.47 V at tt) while x1
is held low; after the release vb returns in about 3.7 us on the 35 nA, and cmp stays high (scratch wake deck, tt).
With MS4 the wake bench gives valid 17.55 to 18.36 us at tt, ss_cold and ff_hot, carrier off, at 0.4 and at 0.8 V
(signoff sim signoff/muster_edge.toml wake, extracted core).} 700 80 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MS4 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=lMS4d sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1280 200 0 0 {name=lMS4g sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1320 230 0 1 {name=lMS4s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=lMS4b sig_type=std_logic lab=VSS}
T {MU1, MU2: buffer inverter, minimum W=0.42 L=0.15, so out2 carries only about 1 fF of gate. MU3 (gate at VSS) and
MU4 (gate at VDD), W=0.42 L=4, always on, starve it: each passes about 2 uA at most, so the crowbar while out2 slews
stays near 2 uA for tens of ns; out still swings rail to rail (no bias needed, so out is high in power-down). L=4 (8
before) for 0.008 us of the decision at ss_cold (development deck).} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MU3 W=0.42 L=4 nf=1 mult=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MU4 W=0.42 L=4 nf=1 mult=1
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
T {MX1, MX2: swing clamp between the latch nodes, nfet_01v8 W=2 L=4, gate at vb; MX1 conducts from x1 to x2 when x2 is the
low node, MX2 the other way. Each holds the low node at vb minus its Vgs, about 0.11 V under the high node (0.10 V at
ss_cold, 0.13 V at ff_hot; latched state of a development deck), instead of letting it fall toward VSS; its current
comes from the high side, so it costs no supply current. At a trip the low node rises and shuts its clamp off, so the
trip is still the load ratio's, less the share that the clamp's residual current takes (see the trip relation).
Bias: MQ1..MQ4, four of the reference's unit pfet_01v8 W=1 L=8 in series from vbias, about 35 nA at tt, into MV1
(nfet_01v8 W=12 L=2 nf=3, diode) under MV2 (nfet_01v8 W=3.35 L=4, diode, like MX in type and length): vb = Vgs(MV1)
+ Vgs(MV2). MV2's width sets the width (tt, 0.1 V: 32.4 mV at W=3.35); MV1's shape sets how the width moves with
temperature (0.1 V common mode, ss_cold to ff_hot, development decks at alpha 3 with 6.5 tail units): as two load
units (W=8 L=0.5) it rose from 31.0 to 36.2 mV, as four from 29.6 to 38.0, as one from 32.6 to 34.7; W=4 L=2 fell from
35.9 to 30.8, W=12 L=2 went from 33.0 to 33.3. Its tracking of the loads matters less than that flat width; the
crossings keep 28.8 to 38.3 mV. MX at W=2 L=4 and MV2 at L=4
(W=1 L=2 and L=2 before) for matching: per mV of Vth the width moves by 0.96 mV (MV1), 0.83 (MX), 0.80 (MV2), 0.74
(tail), 0.77 (each diode), 0.28 (each cross device), 0.06 to 0.26 (each MQ) at tt: of the 1.95 mV expected width sigma
the clamp and its bias make 1.42 mV in quadrature, the diodes 1.15, the tail 0.63; they move the offset by under
0.01 mV per mV.
With vbias at VDD (power-down) the stack carries nothing and vb sinks to VSS through MV1, MV2: the clamp is off.
In preset MS4 holds vb at VSS: the clamp is off, MS1 holds x1 low and x2 stands high; out2 stays tied low by MS3.} 2700 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -760 0 0 {name=MX1 W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -790 0 1 {name=lMX1d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2680 -760 0 0 {name=lMX1g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=lMX1s sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2720 -760 0 1 {name=lMX1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -760 0 0 {name=MX2 W=2 L=4 nf=1 mult=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MV2 W=3.35 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=lMV2d sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=lMV2g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=lMV2s sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=lMV2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=MV1 W=12 L=2 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=lMV1d sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=lMV1g sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=lMV1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=lMV1b sig_type=std_logic lab=VSS}
