power: supply current in power-down, while counting and after valid
* The macro on transistors with the sequencer as kit-cell transistors (the Yosys gate netlist).
* pd is high to 10 us with the clock running and no carrier; pd falls at 10 us and the sequencer
* counts; the carrier comes on at 31 us for 5.5 us with one PIE low (80%, PW 2 us, 0.5 us edges).
* Only the macro's supply source vdd is measured; the load flip-flops have their own. The post
* prints pd_na (whole clock periods from 2 us to pd falling) and active_ua (the larger of the
* counting window and the window after valid), both as positive draws.
.param amp=0.4 tclk=0.15u
.include ../spice/muster_edge.spice
.include $ROOT/build/rtl/me_seq_gates.spice
.include ../benches/macro_fixture.inc
vmod mod 0 pwl(0 0 31u 0 31.625u 1 32.6875u 1 33.3125u 0.2 34.6875u 0.2 35.3125u 1 36.5u 1)
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 9.9975u {vdd} 10.0025u 0)
* Time step: truncation-error control at trtol = 1 and capped at 20 ns for the logic's edges, as in
* ramp.sp (bg's rise gates the clock on and releases the gate-level counter's reset at once), up to
* 30.5 us: past valid at every corner and crossing run (valid 17.2 to 18.8 us after pd, so by 28.8
* us) and before the carrier. From there ngspice's analog default trtol = 7 carries the 5.5 us of
* carrier (env within 1 mV of a fine-step run at 400 mV, doc/failures.rst): by then rel is set and
* the sequencer has stopped its own clock (rtl/me_seq.sv).
.option trtol=1
.tran 0.1n 36.5u 0 20n
.save v(pd) v(valid) v(vdd) i(vdd)
.control
set num_threads=1
stop when time > 30.5u
run
option trtol=7
delete all
resume
write power.raw v(pd) v(valid) v(vdd) i(vdd)
.endc
.end
