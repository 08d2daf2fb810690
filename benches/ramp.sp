ramp: a 1 ms supply ramp with pd low (review R4)
* The macro on transistors (the core extracted) with the sequencer as kit-cell transistors. VDD rises
* from 0 to vdd in 1 ms with pd held low, no carrier. The clock is the tag's logic on the same supply
* (benches/macro_fixture.inc): it starts once the supply passes 1.3 V, below the lowest supply-good
* level seen at any corner or crossing (1.35 V, startup bench), so the clock runs while bg is still
* low and the glue must hold it from the sequencer; a bg that rose early would start the count at
* 1.3 V at the latest, and valid would rise 17 to 19 us later, under 1.35 V of supply, which the row
* ramp_valid_supply (at least 1.4 V) refuses. The run stops once valid passes 1.3 V (a supply-good
* level far below that lets the run go on to 1.06 ms). The post prints valid_vdd (the supply when
* valid rises) and data_min_frac (data's lowest level over the supply, from the supply passing 0.9 V
* to valid rising).
.param amp=0.4 tclk={0.15u + 0.4u*ceil((1.3/vdd*1m - 0.15u)/0.4u)}
.include ../spice/muster_edge.spice
.include $ROOT/build/rtl/me_seq_gates.spice
.include ../benches/macro_fixture.inc
vmod mod 0 dc 0
vdd  vdd 0 pwl(0 0 1m {vdd})
vpd  pdsrc 0 dc 0
* Time step: truncation-error control at trtol = 1 (ngspice's default 7 let one 20 ns step carry bg's
* rise, the reset's release and the gated clock's first edge at once, and every flip-flop of the
* counter came out set: valid rose with bg at tt), capped at 20 ns for the logic's edges (a 200 ns cap
* let the counter miscount at ss_cold and ff_hot); the fixture's timing mark stays (without it, at
* trtol = 1, the counter lost clocks: valid 23.1 us after bg instead of 17.9).
.option trtol=1
.tran 1n 1.06m 0 20n
.save v(vdd) v(data) v(valid)
.control
set num_threads=1
stop when v(valid) > 1.3
run
write ramp.raw v(vdd) v(data) v(valid)
.endc
.end
