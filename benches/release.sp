release: pd released inside a PIE low, the count ending inside a later low (review R6)
* The macro on transistors (the core extracted) with the RTL sequencer through d_cosim. A frame is
* already under way when pd falls (record pie.RELEASE: delimiter at 8.5 us, data-0, RTcal, 0 0 0;
* Tari 6.25 us, 80% depth, PW 2.0 us, 0.5 us edges; build/stim/release.inc): pd falls at tpd = 26 us,
* inside data-0's low, so the count of 40 ends near RTcal's low (42.44 to 44.44 us). The post prints
* where count 40 and valid's rise fall against the record's lows, the first data low after valid,
* the runt lows and the width error (python3 -m muster_edge.post release). Not a row: `make
* release_in_low` runs it at tt and its figures are recorded in doc/design_review.rst (R6).
.param amp=0.4 tclk=0.15u tpd=26u
.include ../spice/muster_edge.spice
.include ../spice/me_seq_cosim.spice
.include ../benches/macro_fixture.inc
.include $ROOT/build/stim/release.inc
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} {tpd-2.5n} {vdd} {tpd+2.5n} 0)
* Time step as in frame.sp.
.option xtrtol=7
.tran 0.1n 68.2u 0 20n
.save v(mod) v(pd) v(data) v(valid) v(vdd) v(xdut.arm)
.control
set num_threads=1
run
write release.raw v(mod) v(pd) v(data) v(valid) v(vdd) v(xdut.arm)
.endc
.end
