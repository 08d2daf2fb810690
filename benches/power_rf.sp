power_rf: supply current with the carrier on throughout, in power-down, while counting and after valid
* The macro on transistors with the sequencer as kit-cell transistors (the Yosys gate netlist), as in
* power.sp, but with the carrier flat at peak amp (0.4 V by default; 0.8 V, the limiter's ceiling)
* from 0.1 us to the end: a batteryless tag's supply exists only while the reader's carrier is there,
* so the carrier is present in power-down, while the sequencer counts and while data is valid.
* pd is high to 6 us with the clock running; pd falls at 6 us and the sequencer counts; valid rises
* about 18 us later; the run ends at 30 us. Only the macro's supply source vdd is measured; the clock,
* pd and the load flip-flops draw from their own sources. The post (muster_edge.post power) prints
* pd_na (whole clock periods from 2 us to one period before pd falls: the carrier has been on for
* 1.9 us, x and env settle within tenths of a microsecond), counting_ua (whole periods from 10 periods
* after pd falls to one before valid) and after_valid_ua (from one period after valid to the end),
* all as positive draws, and active_ua, the larger of the two active windows.
.param amp=0.4 tclk=0.15u
.include ../spice/muster_edge.spice
.include $ROOT/build/rtl/me_seq_gates.spice
.include ../benches/macro_fixture.inc
vmod mod 0 pwl(0 0 0.1u 0 0.725u 1)
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 5.9975u {vdd} 6.0025u 0)
* Time step: fixed by its cap as in frame.sp (a sixth of the carrier's period 1/fcar at 400 mV peak
* and under, T/12 at 0.8 V) with truncation-error control held loose (trtol 30) so that it does not
* cut steps under the cap. The cap is 0.19 ns or less, against the logic's 5 ns clock edges and the
* timing mark of macro_fixture.inc.
.option trtol=30
.tran 0.1n 30u 0 {1/(6*fcar)*min(1, 0.4/amp)}
.save v(pd) v(valid) v(vdd) i(vdd)
.control
set num_threads=1
run
write power_rf.raw v(pd) v(valid) v(vdd) i(vdd)
.endc
.end
