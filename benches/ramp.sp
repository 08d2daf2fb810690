ramp: a 1 ms supply ramp with pd low (review R4)
* The macro on transistors with the sequencer as kit-cell transistors. VDD rises from 0 to vdd
* in 1 ms with pd held low and the clock running, no carrier. The post prints valid_vdd (the
* supply when valid rises) and data_min_frac (data's lowest level over the supply, from the
* supply passing 0.9 V to valid rising).
.param amp=0.4
.include ../spice/muster_edge.spice
.include $ROOT/build/rtl/me_seq_gates.spice
.include ../benches/macro_fixture.inc
vmod mod 0 dc 0
vdd  vdd 0 pwl(0 0 1m {vdd})
vpd  pdsrc 0 dc 0
* Time step: truncation-error control, capped at 20 ns for the logic's edges (see frame.sp).
.tran 1n 1.06m 0 20n
.save v(vdd) v(data) v(valid)
.control
set num_threads=1
run
write ramp.raw v(vdd) v(data) v(valid)
.endc
.end
