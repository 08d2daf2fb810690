wake: power-down released with the carrier on at 400 mV
* The macro on transistors with the RTL sequencer through d_cosim. The carrier runs from the
* start; pd falls at 1 us; the run lasts 26 us after. The post prints valid_us (pd falling to
* valid rising, at half the supply) and data_min_frac (data's lowest level over the supply from pd
* falling to 2 us after valid).
.param amp=0.4
.include ../spice/muster_edge.spice
.include ../spice/me_seq_cosim.spice
.include ../benches/macro_fixture.inc
vmod mod 0 pwl(0 0 0.1u 0 0.725u 1)
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 0.9975u {vdd} 1.0025u 0)
* Time step: truncation-error control, capped at 20 ns for the logic's edges (see frame.sp).
.tran 0.1n 27u 0 20n
.save v(pd) v(data) v(valid) v(vdd)
.control
set num_threads=1
run
write wake.raw v(pd) v(data) v(valid) v(vdd)
.endc
.end
