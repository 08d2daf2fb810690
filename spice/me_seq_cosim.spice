* me_seq through d_cosim: the RTL of rtl/me_seq.sv run by Icarus inside ngspice (hand-written).
* The same subcircuit as the gate netlist build/rtl/me_seq_gates.spice, ports `gclk pd bg cmp arm
* rel VDD VSS`; a deck includes one of the two. Inputs are read at half the supply with 0.2 ns
* bridge delays; the RTL's arm and rel leave through bridges with 2 ns edges at the supply's level
* and then through the kit's buffers, so they are driven by transistors, with real edges and drive.
* The vvp file is built by `make` (iverilog -g2012).
.subckt me_seq gclk pd bg cmp arm rel VDD VSS
aadc [gclk pd bg cmp] [gclk_d pd_d bg_d cmp_d] me_seq_in
.model me_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
artl [gclk_d pd_d bg_d cmp_d] [arm_d rel_d] me_seq_rtl
.model me_seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/me_seq.vvp"] delay=0.2n)
adac [arm_d rel_d] [arm_b rel_b] me_seq_out
.model me_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
xbufa arm_b VSS VSS VDD VDD arm sky130_fd_sc_hd__buf_1
xbufr rel_b VSS VSS VDD VDD rel sky130_fd_sc_hd__buf_1
.ends me_seq
