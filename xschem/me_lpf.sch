v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_lpf: delayed average of the envelope (hand-written xschem schematic).
R2 (res_high_po, four equal legs in series) from env to avg, C2 (cap_mim_m3_1) from avg to VSS.
R2 x C_avg = 0.92 us at tt (bench envdet), C_avg = C2 + R2's poly-to-substrate share + wire + the comparator's
0.25 pF input (that load is in the bench, not here). At DC avg equals env (no current in R2); R2 = 1.82 Mohm is
10 times R1, so on an edge it takes about 7.8% of env's (bench figure r2_load_pct).} 40 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -520 0 0 {name=p1 lab=env}
C {devices/iopin.sym} 60 -480 0 0 {name=p2 lab=avg}
C {devices/iopin.sym} 60 -440 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R2A
W=0.35
L=456
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l1 lab=env}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l2 lab=r2a}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -400 0 0 {name=R2B
W=0.35
L=456
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l4 lab=r2a}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l5 lab=r2b}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -400 0 0 {name=R2C
W=0.35
L=456
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -430 0 0 {name=l7 lab=r2b}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l8 lab=r2c}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -400 0 0 {name=R2D
W=0.35
L=456
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -430 0 0 {name=l10 lab=r2c}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l11 lab=avg}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l12 lab=VSS}
T {R2A-R2D: 0.35u x 456u each, 455 kohm, 1.82 Mohm in all (10 x R1): minimum width
keeps the poly-to-substrate capacitance (~110 fF in all) and the area least for the ohms.
Four legs spread that capacitance along R2 and are the serpentine's legs; their
joints are short metal links and get no wire estimate of their own. Over corners
R2 x C_avg runs 1.06 us (ss_cold) to 0.78 us (ff_hot): +16% / -15%.} 160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2 model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
T {C2: 10.4u x 10.4u, 223 fF: C_avg about 505 fF with the comparator's
0.25 pF, R2's distributed poly capacitance (~70 fF in all) and the wire;
R2 trimmed on the bench's measured tau_lpf (900 ns with 4 x 446u).} 760 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l13 lab=avg}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l14 lab=VSS}
C {devices/capa.sym} 900 -400 0 0 {name=Cw1
m=1
value=5f}
T {Cw1: wire estimate, avg from me_lpf to me_comp (env's is in me_envdet).} 940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l15 lab=avg}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l16 lab=VSS}
