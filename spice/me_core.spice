* me_core: the comparator and its reference as one drawn cell (hand-written).
*
* The analog core of muster-edge, drawn by layout/me_core.tcl: me_ref biases me_comp through vbias and
* reports bias-good on bg. Ports: VDD VSS (VSS is the substrate), inp inn (the comparator's inputs:
* out is high when inp > inn), pd (power-down, active high), preset (holds the latch in the out-high
* state), out (the comparator's output), vbias (the unit PMOS gate, also for the detector's bias copy),
* bg (bias-good).
*
* The leaves are xschem schematics; `make netlist` writes build/xschem/me_core.spice, which holds their
* netlists followed by this file, so that one file holds the cell and its children.
.subckt me_core VDD VSS inp inn pd preset out vbias bg
xref  VDD VSS pd vbias bg me_ref
xcomp VDD VSS inp inn vbias preset out me_comp
.ends me_core
