core: hysteresis of the drawn core (me_comp with its own reference) at three input common modes
* Circuit: me_core alone, as the macro uses it. pd and preset are held low, each through 1 kohm, from
* the start, so the latch runs free and the operating point must find the reference running (a dead
* reference leaves the tail without current, no trip point is found and the run is void).
* Loads as in the macro: vbias carries the macro's wire estimate (8 fF) and the gate of the envelope
* detector's one-unit bias copy (a pfet_01v8 W=1 L=8, source at VDD, drain at VSS, in saturation as in
* the detector: 8 um2 of gate, up to about 70 fF); bg carries its wire estimate (8 fF) and about 10 fF
* for the gates it drives (the glue's six minimum gates and the sequencer's reset logic); out carries
* its wire estimate (5 fF) and about 5 fF for the glue's and the sequencer's inputs.
*
* Inputs: a differential triangle vd about a common mode cm (inp = cm + vd/2, inn = cm - vd/2), fed
* through the envelope's and the low-pass's source impedances as benches/comp.sp does: 76 kohm into
* 1 pF at inp and 460 kohm into 2 pF at inn (ideal bench elements standing for those impedances).
* Trip points as in benches/comp.sp: each leg runs at 1 mV/us where no trip point can lie (|vd| < vf
* on the side being approached) and at slope_slow = 0.03 mV/us beyond; V- is vd (on the stimulus)
* where out falls through VDD/2 on the falling leg, V+ where it rises on the rising leg. The common
* mode steps from cm1 = 0.1 V (benches/comp.sp's low common mode) to cm2 = 0.05 V (the detector's
* idle level) to cm3 = 0.65 V (the top of the input range), with 20 us to settle before each triangle.
* Prints hyst_mv = V+ - V- (mV) at cm1, then cm2, then cm3. Every measure has its own name and
* window, so a failed one leaves no old value behind: the line that uses it fails and the run is void.
.param amp_vd=36m vf=4m slope_fast=1 slope_slow=0.03 cm1=0.1 cm2=0.05 cm3=0.65
.param tfast={(amp_vd+vf)/slope_fast*1e-3} tslow={(amp_vd-vf)/slope_slow*1e-3}
.param ts1=10u t1a={ts1+tfast} t1b={t1a+tslow} t1c={t1b+tfast} t1d={t1c+tslow}
.param ts2={t1d+20u} t2a={ts2+tfast} t2b={t2a+tslow} t2c={t2b+tfast} t2d={t2c+tslow}
.param ts3={t2d+20u} t3a={ts3+tfast} t3b={t3a+tslow} t3c={t3b+tfast} t3d={t3c+tslow} tstop={t3d+2u}
vdd VDD 0 {vdd}
* pd and preset: logic inputs held low through 1 kohm
vpd s_pd 0 0
rpd s_pd pd 1k
vpre s_pre 0 0
rpre s_pre preset 1k
* the triangle: cm, then +vd/2 and -vd/2 in series
vcm c 0 pwl(0 {cm1} {t1d} {cm1} {t1d+5u} {cm2} {t2d} {cm2} {t2d+5u} {cm3})
vdp inp_s c pwl(0 {amp_vd/2} {ts1} {amp_vd/2} {t1a} {-vf/2} {t1b} {-amp_vd/2} {t1c} {vf/2} {t1d} {amp_vd/2}
+ {ts2} {amp_vd/2} {t2a} {-vf/2} {t2b} {-amp_vd/2} {t2c} {vf/2} {t2d} {amp_vd/2}
+ {ts3} {amp_vd/2} {t3a} {-vf/2} {t3b} {-amp_vd/2} {t3c} {vf/2} {t3d} {amp_vd/2})
vdn inn_s c pwl(0 {-amp_vd/2} {ts1} {-amp_vd/2} {t1a} {vf/2} {t1b} {amp_vd/2} {t1c} {-vf/2} {t1d} {-amp_vd/2}
+ {ts2} {-amp_vd/2} {t2a} {vf/2} {t2b} {amp_vd/2} {t2c} {-vf/2} {t2d} {-amp_vd/2}
+ {ts3} {-amp_vd/2} {t3a} {vf/2} {t3b} {amp_vd/2} {t3c} {-vf/2} {t3d} {-amp_vd/2})
r1 inp_s inp 76k
c1 inp 0 1p
r2 inn_s inn 460k
c2 inn 0 2p
* the circuit
xcore VDD 0 inp inn pd preset out vbias bg me_core
* the macro's loads on vbias, bg and out
Cw_vbias vbias 0 8f
xdetbias 0 vbias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Cw_bg bg 0 8f
Cg_bg bg 0 10f
Cw_out out 0 5f
Cg_out out 0 5f
.csparam vh={vdd/2} ts1={ts1} t1b={t1b} t1d={t1d} ts2={ts2} t2b={t2b} t2d={t2d} ts3={ts3} t3b={t3b} t3d={t3d} tstop={tstop}
.control
set num_threads=1
save v(inp_s) v(inn_s) v(out)
tran 10n $&tstop 0 2u
let vd = v(inp_s) - v(inn_s)
meas tran vm1 find vd when v(out)=$&vh fall=1 from=$&ts1 to=$&t1b
meas tran vp1 find vd when v(out)=$&vh rise=1 from=$&t1b to=$&t1d
meas tran vm2 find vd when v(out)=$&vh fall=1 from=$&ts2 to=$&t2b
meas tran vp2 find vd when v(out)=$&vh rise=1 from=$&t2b to=$&t2d
meas tran vm3 find vd when v(out)=$&vh fall=1 from=$&ts3 to=$&t3b
meas tran vp3 find vd when v(out)=$&vh rise=1 from=$&t3b to=$&t3d
let hyst_mv = 1000*(vp1 - vm1)
print hyst_mv
let hyst_mv = 1000*(vp2 - vm2)
print hyst_mv
let hyst_mv = 1000*(vp3 - vm3)
print hyst_mv
.endc
.end
