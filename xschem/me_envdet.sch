v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_envdet: envelope detector of muster-edge (hand-written xschem schematic).
Diode-connected nfet_01v8_lvt from rf to env, body at VSS; R1 (res_high_po) || C1 (cap_mim_m3_1) from env to VSS.
env's time constant R1 x C_env is 75.5 ns at tt (bench envdet), where C_env = C1 + M1 + R2's near end + wire
+ the comparator's input, 0.24 to 0.28 pF (that load is in the bench, not here).
What sets the detected level: M1's Cgs couples the carrier onto env by the share f = Cgs/C_env, so the
diode is driven by A(1-f) while it must supply env x C_env/tau. With W ~ f and R1 ~ 1/C_env at fixed tau,
env(A) depends on f alone, best near f = n Ut/A (about 0.1 at 400 mV): W and the R1/C1 split sit there.
At 400 mV peak that optimum still gives only 15 mV at tt, 0.8 mV at ss_cold, 66 mV at ff_hot.} 40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -520 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} 60 -480 0 0 {name=p2 lab=env}
C {devices/iopin.sym} 60 -440 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M1
W=100
L=0.15
nf=10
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
T {M1: W=100u (10 fingers of 10u), L=0.15u. W sets the feedthrough share
Cgs/C_env (Cgs 23-40 fF) near 0.1, the optimum (30, 100, 300u tried). L=0.15 gave
the most env at tt and ff_hot (0.5u, 1u tried: more gate charge, more reverse
leakage). 10u fingers: that bin conducts ~25% more than 5u fingers.} 160 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l1 lab=rf}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=rf}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l3 lab=env}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -400 0 0 {name=R1
W=0.35
L=183
model=res_high_po
spiceprefix=X
mult=1}
T {R1: 0.35u x 183u, 183 kohm at tt, minimum width for the least
poly capacitance. C_env about 410 fF then makes the 75 ns; 150k to 500k
tried, 150k-300k within 0.6 mV of the optimum; R2 must stay above ten times R1.} 560 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l5 lab=env}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {C1: 7u x 7u, about 100 fF: the rest of C_env after the comparator's
0.25 pF, M1 (~40 fF), R1 and R2's poly-to-substrate share and the wire;
with R1 trimmed on the bench's measured tau_env (71.6 ns with 173 kohm).} 760 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l8 lab=env}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l9 lab=VSS}
C {devices/capa.sym} 900 -400 0 0 {name=Cw1
m=1
value=5f}
T {Cw1: wire estimate, env from the detector to me_lpf and me_comp.} 940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l10 lab=env}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l11 lab=VSS}
C {devices/capa.sym} 900 -240 0 0 {name=Cw2
m=1
value=5f}
T {Cw2: wire estimate, rf from the rectifier node to M1.} 940 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l12 lab=rf}
C {devices/lab_pin.sym} 900 -210 0 0 {name=l13 lab=VSS}
