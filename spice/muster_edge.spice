* muster_edge: the downlink demodulator macro (hand-written).
*
* rf -> me_envdet -> env -> me_lpf -> avg; me_comp slices env against its delayed average avg
* with hysteresis (cmp high with carrier); me_ref biases it and the detector (vbias) and says when
* the bias and the supply are good (bg), which also turns on the detector's bias; me_seq sets arm
* at count 24 and, 40 clocks after bg, releases the clamp (rel) at a clock where cmp is high;
* me_clamp, always on, holds data high in power-down and until rel, presets the comparator until
* arm, gates the clock with pd and bg, and isolates rel into valid.
*
* Ports: VDD VSS (VSS is the substrate), rf (rectifier node), pd (power-down, high), clk (2.5 MHz
* sequencer clock), data (demodulated PIE, high until valid), valid.
*
* me_comp and me_ref are drawn as one core, me_core (layout/me_core.tcl), whose extracted netlist the
* benches simulate; its inner wires come from the extraction, so only the nets between blocks carry
* estimates here.
*
* me_seq has two definitions of the same subcircuit; the deck includes one of them:
* spice/me_seq_cosim.spice (the RTL through d_cosim) or build/rtl/me_seq_gates.spice (the Yosys
* gate netlist on sky130_fd_sc_hd, built by make).
*
* Wire loads between the blocks are estimates for a core of about 150 um by 100 um: about
* 0.1 fF/um of minimum-width metal 1-2 over substrate with a few vias. Each is named Cw_NET.
.subckt muster_edge VDD VSS rf pd clk data valid
xenv  VDD VSS rf vbias bg env me_envdet
xlpf  env avg VSS me_lpf
xcore VDD VSS env avg pd preset cmp vbias bg me_core
xclmp VDD VSS cmp pd bg arm rel clk preset data valid gclk me_clamp
xseq  gclk pd bg cmp arm rel VDD VSS me_seq
* env and avg: detector to low-pass and comparator inputs, about 60 um each
Cw_env   env   VSS 6f
Cw_avg   avg   VSS 6f
* vbias and bg: reference to comparator, detector and glue, about 80 um each
Cw_vbias vbias VSS 8f
Cw_bg    bg    VSS 8f
* cmp, preset, arm, rel, gclk: comparator, glue and sequencer, about 50 um each
Cw_cmp    cmp    VSS 5f
Cw_arm    arm    VSS 5f
Cw_preset preset VSS 5f
Cw_rel    rel    VSS 5f
Cw_gclk   gclk   VSS 5f
.ends muster_edge
