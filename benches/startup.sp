startup: me_ref (in the drawn core) from zero on a 1 ms supply ramp, pd low
* me_core (me_ref with the comparator, extracted) drives, on vbias, the comparator's tail inside the
* core and the envelope detector me_envdet as in the macro (its one-unit tap of vbias, and its bias
* copy that bg turns on: the detector's leg of the vbias load, review T2), plus one unit PMOS
* (pfet_01v8 W=1 L=8, source at VDD) whose drain current is i(vload): the reference's branch
* current as every unit copies it. That unit adds one more unit's gate to vbias than the macro has,
* which slows bg a little: the bench errs on the slow side. vbias and bg carry the macro's wire
* estimates; the comparator's inputs sit at 0.1 V, preset is low; the detector's rf sees no carrier.
* The deck writes startup.raw with v(vdd), v(bg) and i(vload); the project's post (python3 -m
* muster_edge.post startup) prints ready_us: the time after the ramp's end from which the load
* current stays within 10% of its final value and bg stays high, printed only when the final current
* lies in the design window 100 to 250 nA; and bg_vdd, the supply at which bg last rises (the
* supply-good level on a slow ramp).

* supply: 0 V at t = 0 to {vdd} at 1 ms, through 1 ohm
* Gear integration: trapezoidal rings point to point on the stiff supply node (1 ohm)
.option method=gear
vsup vsrc 0 pwl(0 0 1m {vdd})
rsup vsrc vdd 1
* pd low, through 1 kohm
vpd pdsrc 0 0
rpd pdsrc pd 1k
vin in 0 0.1
vpre pre 0 0

xcore vdd 0 in in pd pre cmp vbias bg me_core
xenv vdd 0 rf vbias bg env me_envdet
crf rf 0 0.5p
rrf rf 0 50
Cw_vbias vbias 0 8f
Cw_bg bg 0 8f

* load: one unit PMOS (pfet_01v8 W=1 L=8, source at VDD), drain held near 0.6 V
xld dload vbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vload dload nload 0
vhold nload 0 0.6

.control
set num_threads=1
save v(vdd) v(bg) i(vload)
tran 0.5u 1.2m 0 0.5u
write startup.raw v(vdd) v(bg) i(vload)
.endc
.end
