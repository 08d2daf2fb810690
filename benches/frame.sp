frame: muster_edge decodes the standard PIE frame (delimiter, data-0, RTcal, 0 1 1 0)
* The macro on transistors with the RTL sequencer through d_cosim. Wakes with the carrier off (pd
* falls at 1 us), the carrier comes on at 21 us and the delimiter follows 8 us later (Tari 6.25 us,
* 80% depth, PW 2.0 us, 0.5 us edges; build/stim/frame.inc is written by muster_edge/pie.py).
* Prints rf_peak_mv here; the post prints symbol_errors, pw_error_us and the misses.
.param amp=0.4
.include ../spice/muster_edge.spice
.include ../spice/me_seq_cosim.spice
.include ../benches/macro_fixture.inc
.include $ROOT/build/stim/frame.inc
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 0.9975u {vdd} 1.0025u 0)
* Time step: ngspice's truncation-error control, which takes about 1/18 of a carrier period while
* the carrier runs (on the envdet bench it agrees with steps capped at T/20 and T/40 within
* 0.4 mV of env); capped at 20 ns for the logic's edges (ngspice's default cap, a fiftieth of the
* run, let the gate-level counter miscount; the fixture's timing mark resolves the clock edges).
.tran 0.1n 104u 0 20n
.save v(mod) v(data) v(valid) v(vdd) v(rf) v(xdut.env) v(xdut.avg)
.control
set num_threads=1
run
meas tran rf_peak max v(rf) from=25u to=28u
let rf_peak_mv = rf_peak * 1000
print rf_peak_mv
write frame.raw v(mod) v(data) v(valid) v(vdd) v(xdut.env) v(xdut.avg)
.endc
.end
