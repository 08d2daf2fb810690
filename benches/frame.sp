frame: muster_edge decodes the standard PIE frame (delimiter, data-0, RTcal, 0 1 1 0)
* The macro on transistors with the RTL sequencer through d_cosim. Wakes with the carrier off (pd
* falls at 1 us), the carrier comes on at 21 us and the delimiter follows 8 us later (Tari 6.25 us,
* 80% depth, PW 2.0 us, 0.5 us edges; build/stim/frame.inc is written by muster_edge/pie.py).
* Prints rf_peak_mv here; the post prints symbol_errors, pw_error_us and the misses.
.param amp=0.4 tclk=0.15u
.include ../spice/muster_edge.spice
.include ../spice/me_seq_cosim.spice
.include ../benches/macro_fixture.inc
.include $ROOT/build/stim/frame.inc
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 0.9975u {vdd} 1.0025u 0)
* Time step: ngspice's truncation-error control at its analog default trtol = 7, capped at 20 ns for
* the logic's edges. The XSPICE bridges of the d_cosim sequencer make ngspice lower trtol to 1
* unless xtrtol says otherwise; at 1 a carrier period took about 20 steps and a frame run about 25
* minutes, at 7 about half as many.
.option xtrtol=7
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
