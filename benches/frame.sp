frame: muster_edge decodes the standard PIE frame (delimiter, data-0, RTcal, 0 1 1 0)
* The macro on transistors with the RTL sequencer through d_cosim. Wakes with the carrier off (pd
* falls at 1 us), the carrier comes on at 21 us and the delimiter follows 8 us later (Tari 6.25 us,
* 80% depth, PW 2.0 us, 0.5 us edges; build/stim/frame.inc is written by muster_edge/pie.py).
* Prints rf_peak_mv here; the post prints symbol_errors, pw_error_us and the misses.
.param amp=0.4 tclk=0.16u
.include ../spice/muster_edge.spice
.include ../spice/me_seq_cosim.spice
.include ../benches/macro_fixture.inc
.include $ROOT/build/stim/frame.inc
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 0.9975u {vdd} 1.0025u 0)
* Time step: fixed by its cap, a sixth of the carrier's period (1/fcar, from the fixture) at 400 mV
* peak and under, and a share of that at larger peaks (T/12 at 0.8 V, where the detector conducts
* over a narrower angle);
* truncation-error control is held loose (trtol 30, also for the XSPICE bridges through xtrtol) so
* that it does not cut steps under the cap. Chosen by halving the cap once on a 4 us carrier deck of
* this macro at tt (doc/failures.rst): env moved by under 1 mV at 400 mV (T/6 against T/12) and at
* 0.8 V (T/12 against a T/39 run at trtol 1), where ngspice's own control at trtol 7 had left env
* 8 mV low at 0.8 V. The carrier-free wake runs at the same cap.
.option xtrtol=30 trtol=30
.tran 0.1n 104u 0 {1/(6*fcar)*min(1, 0.4/amp)}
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
