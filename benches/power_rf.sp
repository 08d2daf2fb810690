power_rf: supply current with the carrier on throughout, in power-down, while counting and after valid
* The macro on transistors with the sequencer as kit-cell transistors (the Yosys gate netlist), as in
* power.sp, but with the carrier flat at peak amp (0.4 V by default; 0.8 V, the limiter's ceiling)
* from 0.1 us to the end: a batteryless tag's supply exists only while the reader's carrier is there,
* so the carrier is present in power-down, while the sequencer counts and while data is valid.
* pd is high to 11 us with the clock running; pd falls at 11 us and the sequencer counts; valid rises
* about 18 us later; the run ends at 32 us. Only the macro's supply source vdd is measured; the clock,
* pd and the load flip-flops draw from their own sources. The post (muster_edge.post power_rf) prints
* pd_na (whole clock periods from 8 us, once avg has settled, to one period before pd falls),
* counting_ua (whole periods from 10 periods after pd falls to one before valid) and after_valid_ua
* (from one period after valid to the end), all as positive draws, and active_ua, the larger of the
* two active windows.
.param amp=0.4 tclk=0.15u
.include ../spice/muster_edge.spice
.include $ROOT/build/rtl/me_seq_gates.spice
.include ../benches/macro_fixture.inc
vmod mod 0 pwl(0 0 0.1u 0 0.725u 1)
vdd  vdd 0 {vdd}
vpd  pdsrc 0 pwl(0 {vdd} 10.9975u {vdd} 11.0025u 0)
* Time step: fixed by its cap, T/12 of the carrier's period 1/fcar at every amplitude, with
* truncation-error control held loose (trtol 30) so that it does not cut steps under the cap; the cap,
* 97 ps, is far under the logic's 5 ns clock edges and the timing mark of macro_fixture.inc.
* The supply's current swings by tens of microamps within a carrier cycle and a clock edge, against
* a 10 nA limit on its mean: at 0.8 V peak, tt, the power-down window gave 0.91 nA at T/12 and 0.65 nA
* at T/24 (a copy of this deck run to 11 us); T/6 had given about 5 nA (doc/failures.rst).
.option trtol=30
.tran 0.1n 32u 0 {1/(12*fcar)}
.save v(pd) v(valid) v(vdd) i(vdd)
.control
set num_threads=1
run
write power_rf.raw v(pd) v(valid) v(vdd) i(vdd)
.endc
.end
