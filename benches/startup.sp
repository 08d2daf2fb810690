startup: me_ref from zero on a 1 ms supply ramp, pd low
* me_ref drives one unit PMOS (the comparator's tail device) whose drain current is i(vload),
* plus 350 fF on vbias for the comparator tail's gate (five fingers of the unit). The deck writes
* startup.raw with v(vdd), v(bg) and i(vload); the project's post (python3 -m muster_edge.post
* startup) prints ready_us: the time after the ramp's end from which the load current stays
* within 10% of its final value and bg stays high, printed only when the final current lies in the
* design window 100 to 250 nA.

* supply: 0 V at t = 0 to {vdd} at 1 ms, through 1 ohm
* Gear integration: trapezoidal rings point to point on the stiff supply node (1 ohm)
.option method=gear
vsup vsrc 0 pwl(0 0 1m {vdd})
rsup vsrc vdd 1
* pd low, through 1 kohm
vpd pdsrc 0 0
rpd pdsrc pd 1k

xref vdd 0 pd vbias bg me_ref

* load: one unit PMOS (pfet_01v8 W=1 L=8, source at VDD), drain held near 0.6 V
xld dload vbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vload dload nload 0
vhold nload 0 0.6
* gate capacitance of the comparator's tail on vbias (0.35 pF, from the comparator's tail size)
ctail vbias 0 350f

.control
set num_threads=1
save v(vdd) v(bg) i(vload)
tran 0.5u 1.2m 0 0.5u
write startup.raw v(vdd) v(bg) i(vload)
.endc
.end
