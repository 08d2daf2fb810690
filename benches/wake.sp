wake: power-down released with a flat carrier (amp = 0.4 V by default; 0.8 V, or 0 for no carrier)
* The macro on transistors (the core extracted) with the RTL sequencer through d_cosim. The carrier
* runs from the start at a flat peak amp (amp = 0: no carrier); pd falls at 1 us; the run lasts 26 us
* after. The post prints valid_us (pd falling to valid rising, at half the supply), data_min_frac
* (data's lowest level over the supply from pd falling to 2 us after valid), and, for review T1,
* arm_us (pd falling to the sequencer's arm, when the glue lets the latch go), arm_env_avg_mv (env -
* avg at that moment) and cmp_count40_frac (cmp over the supply at count 40, 16 clocks after arm).
.param amp=0.4 tclk=0.15u
.include ../spice/muster_edge.spice
.include ../spice/me_seq_cosim.spice
.include ../benches/macro_fixture.inc
vmod mod 0 pwl(0 0 0.1u 0 0.725u 1)
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 0.9975u {vdd} 1.0025u 0)
* Time step: with a carrier, fixed by its cap as in frame.sp (a sixth of the carrier's period 1/fcar at
* 400 mV peak and under, T/12 at 0.8 V) with truncation-error control held loose (trtol 30, also for
* the XSPICE bridges through xtrtol); with none (amp = 0), ngspice's truncation-error control at its
* analog default trtol = 7, capped at 20 ns for the logic's edges.
* The tolerance is set in .control below (amp reaches it through .csparam).
.csparam amp={amp}
.tran 0.1n 27u 0 {amp > 0 ? 1/(6*fcar)*min(1, 0.4/amp) : 20n}
.save v(pd) v(data) v(valid) v(vdd) v(xdut.env) v(xdut.avg) v(xdut.arm) v(xdut.cmp)
.control
set num_threads=1
if amp > 0
  option xtrtol=30 trtol=30
else
  option xtrtol=7
end
run
write wake.raw v(pd) v(data) v(valid) v(vdd) v(xdut.env) v(xdut.avg) v(xdut.arm) v(xdut.cmp)
.endc
.end
