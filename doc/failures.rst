Design failures
===============

Each failure met while designing muster-edge: what failed, its cause, its fix (or why there is none
yet). Figures are from the schematic unless a line says otherwise, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - What failed
     - Cause
     - Fix
   * - me_envdet: env step at 400 mV peak, 80% depth, is 15.2 mV at tt, 0.82 mV at ss_cold and
       66.2 mV at ff_hot against the plan's 150 mV (``signoff sim signoff/muster_edge.toml envdet
       --corner tt|ss_cold|ff_hot``).
     - At 400 mV peak the diode-connected nfet_01v8_lvt is in weak inversion at the carrier's crest:
       its mean current falls e-fold for every n U_T of env, and the body effect (body at VSS) makes
       that about x100 per 150 mV at tt. More width does not help: M1's gate-source capacitance
       couples a share f = Cgs/C_env of the carrier onto env and cuts the drive to A(1 - f), and at a
       fixed R1 C_env = 76 ns the width needed grows with C_env, so C_env drops out and env depends on
       f and the process alone (best f about n U_T/A, about 0.1). At ss_cold the lvt device carries
       20 times less than at tt at 0.4 V.
     - None within the named circuit. Sizes tried (attempt 1): W 30 to 3000 um, L 0.15 to 2 um,
       nf 1 to 20, R1 150 to 500 kohm at fixed tau; tau x10 (diagnosis only) gives 45 mV at tt.
       Attempt 2: the body tied to rf in an isolated p-well (deep n-well at env, its junctions
       modelled with the kit's pw2dn and ps2dn diodes): 12.7 mV at tt, 63 mV at ff_hot (a deck
       outside the project, kit models, ngspice 45). The step reaches 150 mV at tt only near 0.65 to
       0.7 V peak. Attempt 3: the body tied to the source (env) in an isolated p-well: -3.1 mV at
       400 mV, tt (the drain-to-body junction conducts on the carrier's negative half-cycles).
       The whole macro at tt, 400 mV (``signoff run``, frame): 7 symbol errors, data never falls:
       env - avg swings about 11 mV, under half the comparator's 31 mV hysteresis (the limit
       asks at least 20 mV). Open: decode and pulse width at 400 mV stay pending.
   * - me_envdet exploration: rf's peak read 368 mV and rf carried about 0.9 pF.
     - The exploration deck's own parameters ``w`` and ``nf`` appeared in the instance's ``ad``
       expression and took the kit subcircuit's values: 20 times the junction area.
     - Parameters of the deck renamed (``wt``, ``nfg``).
   * - me_envdet: first env time constant read 96 ns.
     - Holds of 600 ns while avg (0.92 us) still fed current back into env through R2.
     - Holds of 1 to 3 us and a three-point fit with a free asymptote.
   * - me_envdet and me_lpf first cut: time constants 69 ns and 869 ns.
     - The nodes' parasitics were overestimated.
     - C1 raised from 150 to 179 fF, C2 from 206 to 223 fF.
   * - envdet bench: rf's sampled peak read 784 mV for about 790 mV.
     - A time step locked to exactly T/20 samples the carrier at the same phases every cycle.
     - Largest step T/20.13, so that the samples slide along the carrier's phase.
   * - Gate-level sequencer in ngspice, ngspice's default largest step (a fiftieth of the run):
       the counter skipped and repeated counts (0 1 2 6 7 8 8 9 ...), and rel never rose; the same
       netlist counted correctly in Icarus with the kit's functional models.
     - Steps of up to 0.44 us across the flip-flops' internal transitions.
     - Every deck with kit logic sets a largest step (5 to 50 ns counted correctly; the macro decks
       use the carrier's 72.7 ps).
   * - me_comp: a 1.8 V pfet input pair had no headroom at 0.65 V input, 1.6 V, -20 C.
     - It needs Vsg = 1.03 V there, and 0.95 V is left.
     - pfet_01v8_lvt pair with its body at VDD (its body effect also keeps low inputs working).
   * - me_comp: 78 mV of hysteresis at 3 mV/us, trip points that moved with the ramp rate.
     - Loads of 8 x W=8 L=4 put about 2 pF on each latch node.
     - Small loads (W=2 L=1.5 units).
   * - me_comp: 2.4 mV offset sigma over 30 samples.
     - 1 um2 load units; the kit scales narrow devices' mismatch up by about 1.35.
     - W=2 L=1.5 units: 1.43 mV (1.53 mV once the units became fingers of one device).
   * - comp bench: trip points moved with the ramp's slope, as its square root.
     - The comparator's decision time at small overdrive.
     - 0.03 mV/us where a trip can lie, 1 mV/us elsewhere (a trip point moves 0.18 mV at half
       that slope).
   * - me_comp: alpha = 7/5 gave 30 mV at tt against the 32 mV budget.
     - The pair is in moderate inversion (gm/Id about 20 /V), where neither trip relation holds
       exactly.
     - alpha = 10/7, set by simulation.
   * - me_comp: decision in 1.2 us at 10 mV overdrive (tt; 1.5 us ss_cold), against 150 ns.
     - About 0.2 pF of matched gate area on each latch node, swinging 0.45 V on a few hundred nA.
     - None yet: smaller loads raise the offset past its budget, more tail current breaks the
       current budget. Open (pulse width at ss_cold, 0.8 V: 0.404 us against 0.4 us).
   * - comp development: a DC sweep of the latch jumped between branches and gave false trip points.
     - A bistable circuit under .dc.
     - Trip points from a transient only.
   * - me_envdet and me_lpf: time constants 50% long once the comparator was connected.
     - The comparator's input is 0.25 pF, not the 50 fF the detector was sized for.
     - R1 183 kohm and C1 100 fF; R2 1.82 Mohm (75.5 ns and 0.92 us at tt, with 250 fF loads).
   * - me_ref: a supply sense through the core's own drop-out was too soft: the current fell from 90
       to 50% over about 0.2 V, so a half-current flag tripped near 1.25 V.
     - The core corrects itself as it drops out.
     - A separate supply detector: an hvt PMOS stack, gate at VSS, against a quarter-width copy of M1.
   * - me_ref: diode-stack supply detectors spread about +-0.2 V over temperature.
     - A long narrow pfet needs 1.14 V of Vsg at 150 nA; a PMOS and NMOS diode stack drifts.
     - An hvt stack (4 x 0.42/20) at a quarter of the branch current, near its zero-temperature
       point: bg rises at 1.45 to 1.47 V over the three corners.
   * - me_ref: the start-up latch powered up "off" on the slow ramp; a later version stuck "on" for
       milliseconds at cold.
     - Leakage races at low supply; a leaker that passes only pA at cold.
     - No stored state: the injector runs whenever the core is weak for the present supply
       (g = z AND NOT gd); it also restarts the core after a brown-out.
   * - me_ref: bg glitched high at 0.6 to 1.4 V of supply during the ramp.
     - A starved current comparator read "good".
     - The mirror's diode on the reference side (a starved pair reads "low"), a rail-to-rail gd
       stage, and an lvt MG.
   * - me_ref: injector variants settled slowly at cold, locked with vbias at 0 V, or let bg glitch
       after pd fell.
     - Injection into n1, injection both ways, weak injectors that lost the race against gd.
     - One strong injector from vbias to VSS (W=0.42 L=1).
   * - me_ref: bg 2.22 us after pd fell at ss_cold with the comparator's real 0.35 pF on vbias.
     - z recovers slowly after the start-up overshoot when the supply is only 0.1 V above its level.
     - MF's width from 1.2 to 1 um (level from 1.51 to 1.47 V): 1.79 us (a development deck).
   * - me_ref: its bg output pfet leaked 49 nA in power-down at ff_hot.
     - W=1 L=0.15.
     - L=0.5 for all of its logic.
   * - me_ref: 580 nA from the supply at ff_hot.
     - One W=0.42 L=8 tail copy carries 0.64 I (narrow-width effect).
     - Two in series: about 0.3 I.
   * - startup bench: a false 5.5 us settling tail and a sawtooth supply current.
     - Trapezoidal integration rings point to point on the stiff 1 ohm supply node.
     - ``.option method=gear`` in the startup deck.
   * - frame bench: "Timestep too small" at 97 us (0.8 V, tt).
     - A clock edge and a corner of the envelope's PWL fell on the same instant.
     - The bench clock's edges moved to 0.15 us + k 0.2 us, off the record's 62.5 ns grid.
   * - frame bench with the fixed step at 0.8 V: "Timestep too small" at 92.75 us, trouble with
       node bclk#branch, at tt and ss_cold (``signoff sim signoff/muster_edge.toml frame --corner
       tt|ss_cold --at amp=0.4,0.8``; the 400 mV runs ended).
     - The mend above did not hold: clock edges at 0.15 us + k 0.2 us fall on the record's 62.5
       ns grid once a microsecond (0.75 us + k 1 us), and the frame record has corners on clock
       corners at 90.75 and 92.75 us. ngspice's own step control had passed them; the fixed step
       did not at the second one.
     - The frame deck's clock starts at 0.16 us: every clock and mark corner then lies at least
       10 ns from every corner of build/stim/frame.inc (computed from the file; 0 ns at 0.15 us).
       The fixture's comment, which said the edges never met a corner, now says where they do.
   * - Benches over their CPU budget (CI run, 8 runs at once on 8 cores): a frame run 19 to 29
       minutes against 15, wake 7 against 5, ramp 19 against 5 (the ramp's cost is the gate-level
       sequencer and the load flip-flop clocked for 1 ms of supply ramp).
     - About 120 kit MOSFETs (the reference's 44, the glue's 30, the load flip-flop's 24) are
       evaluated at some 15,000 time points a microsecond of carrier; device evaluation dominates
       (the reference alone took 45% of a wake run before its units became fingers).
     - Matched units as fingers (me_comp 58 to 18 devices, me_ref 53 to 44); valid's bench load an
       inverter; time steps from truncation-error control with a 20 ns cap instead of a fixed T/16
       cap (the carrier-off wake costs little). Device bypass was tried and refused: it moved env
       by 3.5 mV at 400 mV. Open: the frame stays over its 15-minute budget.
   * - power bench at ff_hot: valid never rose; the gate-level counter latched on both clock edges
       (``signoff run``, power at ff_hot: "valid rising: never").
     - Numerical: ngspice took steps of about 2 ns across the 5 ns clock edges, through the kit
       flip-flops' fast internal transitions. The same netlist counts correctly with 0.1 ns clock
       edges, with 20 ps steps, and in Icarus; tighter tolerances (trtol=1, reltol=1e-4) and gear
       integration made it worse, not better.
     - A timing mark in the bench fixture: a source on a node of its own that sets breakpoints in
       the middle of every clock edge. The isolated counter at ff, 85 C then counts correctly with
       step caps of 2, 10 and 20 ns.
   * - me_comp at the crossings, extracted core (``signoff sim crossings/macro.toml comp --corner
       ... --samples 0``): hysteresis at 0.1 / 0.65 / 0.05 V common mode fell to 5.2..36.3 mV at
       fs, 85 C, 1.6 V; 8.0..35.8 at fs, 85 C, 1.95 V; 14.0..30.6 at fs, -20 C, 1.6 V; 24.0..35.6 at
       ff, 85 C, 1.6 V (schematic: 3.4 mV at fs, 85 C, 1.6 V, 0.05 V), against 20 to 50 mV.
     - The input pair left saturation at low input. Its source sits at the input plus its Vsg, its
       drains at the loads' Vgs; at fs the kit moves pfet_01v8_lvt's vth0 by +0.155 V (``|Vth|``
       smaller) and nfet_01v8's by +0.027 V, so with W=40 L=4 and nfet_01v8 loads only 0.052 V
       was left between them at fs, 85 C, 1.6 V, 0.05 V input (tail 0.480 V, x 0.428 V; .op of the
       schematic, inputs equal, preset low), against 0.24 V at tt.
     - Loads MD1, ME1, MF1, MG1 in nfet_01v8_lvt (same W=2 L=1.5 unit, alpha 10/7), M7 and M8 in
       nfet_01v8_lvt W=3.5 L=1, and the pair at W=26.8 L=6 (W/L 4.5, the same 161 um2 a side): 0.171
       V left at fs, 85 C, 1.6 V. Extracted, every corner and crossing: 28.3 to 38.3 mV at the three
       common modes, margin 14.1 mV or more; core_hysteresis 28.7 to 37.3 mV (``signoff run
       signoff/me_core.toml``: DRC clean, LVS match). Decision at 10 mV overdrive 0.96 us at tt on
       the schematic, 1.51 us extracted (1.14 and 1.75 us before; a development deck).
   * - me_comp, first mends tried for the same fault (schematic, comp bench and .op at 0.05 V,
       fs, 85 C, 1.6 V): lvt loads alone left 0.129 V and 23.3 mV of hysteresis, 1.3 mV over the
       plan's 22; the pair at W=20 L=8 alone 0.115 V; load units twice as wide 0.078 V; load units
       at L=0.5 0.054 V.
     - Each step buys tens of millivolts against the 0.155 V that the lvt pfet moves at fs;
       at L=0.5 the nfet_01v8's Vgs at this current came out no lower than at L=1.5 (.op).
     - The lvt loads and the pair at a higher current density together (as above).
   * - me_comp: lvt second stage M7, M8 at W=4 L=1 drew 182 nA at tt (166 nA before), the
       comparator 0.92 uA at tt and 1.23 uA at ff_hot with out low (.op of the schematic).
     - M7 and M8 copy the loads' Vgs, and the lvt unit at L=1 against L=1.5 changes the ratio.
     - W=3.5: 154 nA, 0.89 uA at tt and 1.19 uA at ff_hot (1.17 uA with the first sizes).
   * - me_comp: offset sigma 1.74 mV at tt over 30 samples on the schematic (1.53 mV before);
       1.71, 1.73 and 1.69 mV at tt, ss_cold and ff_hot on the extracted core (``signoff sim
       signoff/muster_edge.toml comp --corner tt,ss_cold,ff_hot``), against the plan's 1.5 mV
       (limit 2.5 mV; smallest margin 9.8 mV, at ss_cold).
     - nfet_01v8_lvt matches worse than nfet_01v8 (the kit's Avt 5.46 against 3.36 mV um) at the
       same 51 um2 of load a side.
     - None: more load area puts more capacitance on the latch nodes and slows the decision, which
       already misses the plan's 150 ns. Open against the plan, inside the limit.
   * - me_envdet, threshold-tracking detector, first runs without a DC path at x (envdet bench,
       development decks): at 0.8 V peak x's trough was -0.70 V with 0.56 uA through the drain
       junction at tt, -0.62 V with 1.5 uA at ff_hot.
     - At 0.8 V M1 must pass env/R1 (1.5 to 2.6 uA), more than the bias gives; the rest came from
       the substrate through M1's n+ drain.
     - A channel clamp Mc (nfet_01v8_lvt, gate at VSS, x on its drain) from VDD through the diode
       Mcd: 1.8 / 1.1 / 2.9 uA at tt / ss_cold / ff_hot, the junctions under 4% of it everywhere.
   * - me_envdet: a clamp of W=1 L=0.5 let about a quarter of the current through the junctions at
       ff_hot (trough -0.56 V); a clamp gate near vb (0.15 to 0.3 V) pumped env at 0.8 V to 695
       to 797 mV at ff_hot; a clamp drain on VDD saw 2.4 V drain-source at ff_hot.
     - A weak channel against the 85 C junctions; a gate above VSS turned the clamp into a
       doubler; no device limited the clamp's drain voltage.
     - Mc W=8 nf=2 L=0.5 with its gate at VSS, and Mcd in series (drain-source at most 1.83 V at
       every corner and crossing).
   * - me_envdet: the first bias (x8 copy, Mr W=2) cost 1.52 uA in all at tt; at fs, -20 C,
       1.6 V the 400 mV step was 73 mV, 61 mV with the bias 17% low.
     - env at 400 mV sits within 10% of Ib R1 at the cold corners, so the bias caps the step.
     - x6 copy (0.89 uA at tt) and Mr W=10, so M1 rests lower: 75.7 mV at that crossing.
   * - envdet bench: tau_env read 61 ns after the 0.8 to 0.16 V drop, with R2's load negative; the
       halving check failed at ngspice's default reltol (env at 0.08 and 0.1 V moved 1.2 to
       2.8 mV between T/20 and T/40, and finer steps scattered without order).
     - x recovers over Rb Cc while env decays; the Newton tolerance, not the time step, set env's
       low levels.
     - R1 C_env from a 1 uA pulse in power-down (rc_env_ns; C1 8.8 x 8.8 um for 75.6 ns at tt);
       reltol = 1e-5 in the envdet deck (T/40 against T/20 within 0.3 mV at the three corners),
       at about 2.5 times the CPU.
   * - me_core layout (layout/me_core.tcl): two nets on one metal-2 line; LVS found 39 nets
       against 37; Magic DRC diff/tap.10 at the end of a VDD rail.
     - A track assigned twice; rails painted after the vertical lines that named them (stubs
       instead of vias) and a rail short of the last resistor segment; an n-well that ended
       0.18 um too close to an n-tap.
     - The script refuses two nets on one line (bn moved); rails painted first and sized from the
       resistor count; the well widened.
   * - me_core layout with the comparator's floorplan computed from its sizes: Magic and KLayout
       DRC, metal-3 area (met3.6) on the vbias vertical line at the present sizes; at scratch size
       sets drawn against scratch schematics (DRC and LVS of ``signoff run`` with ``--only drc,lvs``),
       metal-2 spacing (met2.2) between two vbias lines 0.3 apart (loads W 0.5 L 0.5) and in notches
       between via pads on the pair's gate lines (pair L 1).
     - The comparator's vbias gate line fell on the reference's vbias line (36.5), leaving the
       vertical line one via tall, or 0.3 um beside it; a via's pads stand 0.06 um above and below a
       0.26 um line, so a vertical line's via next to a finger's via on one line leaves a notch.
     - A vertical line is at least 0.7 um tall; two lines of one net closer than 0.55 um are joined;
       pads closer than 0.42 um on one line are bridged. DRC and LVS clean at fourteen size sets
       (present, the trial set, fallbacks for thin loads and pair, more units, longer tail).
   * - me_core layout at the comparator's new sizes, first drawing: LVS, MA1 and MB1 W=40 in the
       layout against W=20 in the schematic.
     - The pair's unit (W=5 nf=2) was taken for one finger; W_PAIR is a finger's width.
     - W_PAIR 2.5. LVS then matched 77 devices.
   * - me_core layout at the new sizes, once LVS matched: wiring on x1 42.2 fF and on x2 41.0 fF,
       12.8 fF of it from x1 to x2; tail to x1 4.5 fF against tail to x2 1.8 fF, vm to x2 3.7 fF
       against vm to x1 1.6 fF, o1 to x1 1.1 fF against o1 to x2 0.2 fF (sums of the extracted
       capacitors of build/layout/me_core.pex.spice).
     - In both pair rows x1's line lay beside tail's and x2's beside the gap; in the loads' row vm's
       line and vm's gate line lay beside x2's only; the clamp's outer x1 columns stood next to
       M7's drain (o1) and M8's (out2).
     - tail's line between x1's and x2's in both pair rows (x1's below in each), vm's between them
       in the loads' band and vm's gate line last, M7's and M8's sources turned to the clamp, x1
       beside o1 and x2 beside out2 in row CA: x1 42.6 fF, x2 42.9 fF, 10.4 fF from x1 to x2.
       Nine size sets of the new circuit, the planted fault's among them, DRC and LVS clean.
   * - Frame and wake benches, CPU: a frame run took 19 to 29 minutes in the first circuit's CI.
     - The d_cosim sequencer's XSPICE bridges make ngspice lower trtol from 7 to 1 (measured: the
       detector and low-pass alone take about 6 steps a carrier period at trtol 7; the same with
       a code model present, about 20); and the extracted core came out finger by finger, 132
       transistors where the schematic has 64.
     - ``.option xtrtol=7`` in the frame, wake and release decks (a frame at tt, 400 mV:
       pw_error 0.1318 us at trtol 7 against 0.1367 us at trtol 1, 535,000 against 1,176,000
       time points); the fingers merged back into the schematic's devices
       (layout/merge_fingers.py, 70 transistors). Open: see the README for the CPU of each bench.
   * - Frame and wake at ss_cold with xtrtol = 7, before the fingers were merged: "time reversal
       in Icarus Shim VPI", the run void (ngspice backed up past a time that the d_cosim sequencer
       had already run to, at the clock edges where arm and rel change).
     - A step rejected after the co-simulated logic had advanced; trtol 1 rejects fewer steps
       there.
     - None in the deck: with the merged core the same wake run at ss_cold ran clean at xtrtol 2, 4
       and 7. A reversal voids the run, so CI fails on it rather than passing a wrong one.
   * - Ramp bench, first cut on the new circuit (clock following the supply from 1.3 V, trtol 7):
       valid rose together with bg at tt, every flip-flop of the gate-level counter set at once.
     - One 20 ns step carried bg's rise, the reset's release and the gated clock's first edge (bg
       rose while the clock was high), and the Newton solution settled on a wrong state.
     - trtol 1 in the ramp and power decks (valid 17.94 us after bg, arm 11.14 us, as in Icarus);
       the timing mark stays (without it the counter lost clocks: 23.1 us); a 200 ns step cap
       let the counter miscount at ss_cold and ff_hot, so the 20 ns cap stays.
   * - Ramp bench over its CPU budget: 19 minutes in the first circuit's CI.
     - A 1.8 V clock at 2.5 MHz through the whole 1 ms ramp (about 200 time points a microsecond)
       on some 3,400 equations with the gate-level sequencer, and the run going on to 1.06 ms.
     - The clock is the tag's logic on the same supply, starting at 1.3 V (below every
       supply-good level seen, 1.35 V); the run stops once valid has risen (``stop when``).
   * - Wake at ss_cold with the core extracted: bg rose 3.39 us after pd fell (1.42 us on the
       schematic), so valid came 20.4 us after pd (frame bench, carrier off during the wake).
     - The supply-good node z carries 41.7 fF of wire across the cell; the start-up overshoot pulls
       it to VSS and it recovers on tens of nA (removing z's extracted capacitance alone gives
       0.65 us; a weaker injector or a stronger supply detector changed it by under 0.7 us).
     - Mended in me_ref and its layout: z now drives one minimum inverter drawn beside the stack's
       end (zb; MZBN lvt, so that z's slow rise reads high sooner), and the NAND takes its own
       copy zc = NOT zb, so the long wire hangs on driven nodes; the injector gained a second
       leg (MSN1 to MSN3, minimum W, L 0.5) into n1, so n1 charges at once and MF stops the
       injector sooner. bg 1.43 us after pd at ss_cold (envdet bench, extracted core); wake at
       ss_cold valid 18.36 us at 0 V and 400 mV peak (wake bench, extracted core). Supply-good
       level 1.439 / 1.464 / 1.443 V at tt / ss_cold / ff_hot (startup bench, extracted).
   * - Wake at ss_cold, carrier off, in CI: "time reversal in Icarus Shim VPI" at 14.554 us
       with xtrtol 7 (frame and wake voided), on the merged core.
     - ngspice rejected a step about 0.14 ns long after the d_cosim sequencer had advanced to its
       end; the shim reports any backup longer than one Verilog tick, and the sequencer's
       timescale precision was 1 ps.
     - The sequencer's timescale is 1 ns / 1 ns (rtl/me_seq.sv; it has no delays): the shim
       steps Icarus in whole nanoseconds behind ngspice, so a backup of under 1 ns moves a clock
       edge by less than 1 ns of a 400 ns period. The same wake run then ran clean (valid
       18.36 us); its deck run by hand with the two vvp files side by side: 1 ps printed the
       reversal at 12.55 us, 1 ns none, 49 s of CPU each.
   * - Crossings and the R6 release run, not finished: envdet at 17 corners stopped after 56
       minutes (about 40 minutes of CPU each, none done); wake at 400 mV and 0.8 V at the
       crossings past 32 minutes; ``make release_in_low`` timed out at 40 minutes.
     - envdet runs at reltol 1e-5 (its halving check) over 24 us of 860 MHz carrier, now with the
       extracted core as its load; and this machine ran the same decks about four times slower
       than CI's on this day (the carrier-off wake at tt: 40 s alone against 8.7 s in CI),
       with thirteen runs on eight cores.
     - The runs were made again, to the end: envdet at the last 8 crossings, six at once (about
       28 to 40 minutes of CPU each, read off ps), beside the R6 run (52 minutes of CPU), the
       frame at two crossings (65 minutes of CPU each) and a fresh clone's ``make frame``, 11 to
       16 runs on eight cores. All are in doc/crossings.rst and doc/design_review.rst. The macro's time-outs are doubled
       (patience = 2) so that a slow day does not void a CI run; two wake runs at 0.8 V that
       shared the machine with sixteen others still timed out at 80 minutes and were run again.
   * - me_comp: offset sigma 2.376 mV at tt over 30 samples (limit 2.5; 1.69 to 1.73 mV with the
       core before me_ref's supply-good mend), hysteresis margin down to 4.96 mV (fresh-clone CI
       run, extracted core).
     - One sample, 18, has -9.07 mV of offset (-9.09 at ss_cold, -8.88 at ff_hot); the other 29
       give about 1.75 mV. me_ref gained five devices since the earlier figure; whether the draws
       moved with them, and which device carries sample 18's offset, is not traced yet.
     - None yet: the row is met with 5% to spare; the plan's 1.5 mV budget is missed (README).
   * - Review R6's recorded run (``make release_in_low``, tt, core extracted): valid rose 0.9 us
       inside RTcal's sent low (valid_in_low 1), and data's first low after valid was 1.813 us
       for a 2 us low.
     - The sequencer sets rel at a clock where its synchronised cmp reads high, but that copy
       lags cmp by the two-flop synchroniser and the registered release, two to three clocks
       (0.8 to 1.2 us): count 40 fell 0.5 us into the low, before the synchronised copy had
       seen cmp fall, so rel rose inside the low and cut it.
     - The glue's data and valid gates take relq = rel AND NOT pd AND (cmp OR relq) in place of
       rel (xschem/me_clamp.sch: an OAI and an inverter, minimum devices, pdb in both networks so
       that rel stays isolated in power-down): the release passes only while cmp itself is high,
       or at its next rise. The same run then gave valid_in_low 0, valid_us 19.17 (the end of
       the low), first_low_us 2.1177 against 2, runt_lows 0, pw_error_us 0.1185. A release with
       the carrier flat or off finds cmp high and passes at once.
   * - CPU: on this machine the fresh clone's CI run of 9af9ec6 took 6575 s against the 45-minute
       bound, and each frame run 45.8 to 73.5 minutes against its 15 (README, CPU time); the CI
       run of c15ccac did not end within its 7200 s.
     - Measured by hand on that run's frame deck at tt, 400 mV, cut to end at 26 us (5 us of
       carrier after the wake): the carrier-free wake to 21 us took 5186 time points and 27 s;
       the 5 us of carrier about 44,700 time points for about 4,300 carrier cycles (10 a cycle,
       28% of all points rejected), 3.3 Newton iterations a point and about 200 s, three
       quarters of it in device evaluation ("Transient load time"). A frame carries about 80 us
       of carrier, so about 55 minutes go to it on this machine.
     - Frame and wake decks: with a carrier, the step is fixed by the cap of ``.tran``, T/6 at
       400 mV and under and T/12 at 0.8 V (T the carrier's period), with truncation-error control
       held loose (trtol and xtrtol 30); the power deck goes from trtol 1 to 7 at 30.5 us, after
       valid and before its carrier (``stop``, ``option``, ``resume``). Chosen on a cut deck: the
       frame deck at tt with the carrier flat from the start, pd falling at 1 us, run to 4 us; env
       compared over 2 to 4 us (0.2 us running means) with a run capped at T/39 at trtol 1, and
       Newton iterations counted. At 400 mV: ngspice's control at trtol 7 (the deck before) 0.76
       mV off, 124,000 iterations; T/6 0.65 mV, 74,000; T/12 0.06 mV; T/8 0.63, T/7 1.45, T/5
       7.0 and T/4 2.5 mV. At 0.8 V: trtol 7 11.9 mV off (env's mean 7.7 mV low), 157,000; T/12
       0.56 mV, 143,000; T/10 1.55, T/9 0.12, T/8 18.6 and T/6 23.8 mV; truncation-error control
       alone at trtol 2, 3 and 4 took 253,000, 217,000 and 198,000 iterations. Halving checks:
       T/6 against T/12 at 250 mV, tt, 0.65 mV; at 400 mV, ss_cold, 0.76 mV over 6 to 8 us (1.9
       mV over 2 to 4 us, while the bias starts); T/12 against T/24 at 0.8 V, ss_cold, 0.69 mV.
       The error does not fall steadily with the step (T/5 and T/8 are far off at 400 mV and 0.8
       V): the clock's timing marks fall every 172 carrier periods, so the samples keep one phase
       of the carrier all run long, and only the steps checked by halving are used. Device bypass
       (bypass=1) moved env by 8.4 mV at 400 mV (12.1 mV running means): not adopted.
       Full frames with the fixed step, the frame's clock still starting at 0.15 us (``signoff
       sim signoff/muster_edge.toml frame --corner tt|ss_cold --at amp=0.4,0.8``, core
       extracted, four runs at once with up to five short
       runs beside them): 400 mV at tt 0 errors, pw_error_us 0.1382 (0.1319 before), 2627 s;
       at ss_cold 0 errors, 0.1009 (0.0956), 2444 s. Power at tt (``signoff sim ... power
       --corner tt``): counting_ua 2.8243, after_valid_ua 2.3480, pd_na 0.6719, as before, 1561 s
       against 2217 s in the CI run. The 0.8 V frames first stopped at 92.75 us (the entry on
       the frame's clock above). Fresh clone's CI run of 3ee8949 (README, CPU time), with
       another clone's ``make frame`` beside it: 6688 s; frames at 400 mV 60 to 64 minutes,
       at 0.8 V 96 to 97, wake with a carrier 8.8 to 13.6, power 18.7 to 20.5. The 0.8 V frames
       set CI's length and are not shorter than before: open (signoff/pending, cpu_budgets).

   * - Model (model/muster_edge.va, bench model): the detector as a static curve with one attack
       and one decay time constant could not follow env through a PIE low; the decay fit ran to
       its smallest value (2 ns) at tt (``signoff sim signoff/muster_edge.toml model --corner tt``).
     - env falls faster than the static curve while the amplitude falls and undershoots it by about
       6 mV after the edge, then recovers in about 200 ns (and overshoots by 16 mV after a rise):
       x's mean, set by Cc's charge, follows the amplitude only through Rb, so a change of
       amplitude first reaches env almost whole.
     - A slow amplitude A_s (time constant tau_b) in the model: the target is env_ss(A_s) plus
       s_fast times (amp - A_s); s_fast, tau_b and the attack and decay time constants fitted
       together to the low (2.4 mV rms at tt).
   * - Model: the comparator as tau_c dx/dt = tanh(g(vin - vos + vh/2 x)) - x alone, fitted to the
       decision delays of steps, gave lows 0.26 us shorter than the transistors' on the short
       record at tt (pw_diff_us 0.278).
     - The transistor comparator is slow (1.5 us at 10 mV past a trip point, 0.67 us at 40 mV),
       and a single bistable state that slow has not reached its rail when a PIE low ends: its rise
       then starts from near the middle and comes early (the model's cmp rose 0.27 us before the
       transistors', its fall within 4 ns).
     - An input pole tau_1 ahead of the bistable state, and the latch's loop gain g vh/2 held at 3
       or more (its states beyond ``|x| = 0.99``, as the transistor latch switches its whole tail);
       the fit also matches 40 mV steps held only 1.5 us. At tt pw_diff_us fell to 0.072; at
       ff_hot a fit with tau_1 of 27 ns (the step delays alone leave g, tau_c and tau_1 loosely
       set) gave 0.170, and 0.118 with the short-hold steps added (the transistors' delays after
       a 1.5 us hold equal those after 4 us).
   * - Model: with the short-hold steps, pw_diff_us was 0.080 at tt and 0.118 at ff_hot; the
       model's avg, a first-order low-pass of env with the 63% time of a step, fell faster than the
       transistors' in the low and rose slower after it (5.6 mV at the rise, ff_hot).
     - env's fast moves reach avg through the comparator's input pair (gate, common tail, gate)
       as well as through R2: a capacitive divider with C2.
     - The low-pass as d(avg - k_ft env)/dt = (env - avg)/tau_lpf, both fitted to avg against env in
       the detector's run (rms 0.71 to 0.80 mV; k_ft 0.10 / 0.06 / 0.15 at tt / ss_cold / ff_hot).
       pw_diff_us 0.0578 / 0.0861 / 0.0946 (``signoff sim signoff/muster_edge.toml model --corner
       tt,ss_cold,ff_hot -j 3``).
   * - Model bench: at ss_cold the transistors' second low was still running at the end of the
       short record, and the first low came before avg had settled (pw_diff_us 4.25).
     - At ss_cold the detector's bias settles about 4.5 us after pd falls and avg about 4 us later;
       the record's first low came at 6 us and the record ended 0.75 us after the second low.
     - The first low at 9 us and 2.25 us of carrier after the second.
   * - Model bench, noise: .noise at equal inputs found the latch at its balance point at ss_cold
       and ff_hot (x1 = x2), where the noise gain is not that of either state.
     - The operating point is not unique inside the hysteresis.
     - .noise with the inputs 5 mV past V+, where only the high state exists.
   * - Sequencer flow (flow/run.sh): OpenSTA's check_setup warned of three unclocked input ports
       and an unconstrained synchroniser input; with_output_to_variable captured empty text from
       report_checks; find_timing_paths returned one path a group, not the worst first; OpenSTA
       3.1.0 has no all_fanin and crashed on some pin and timing-edge property queries; clearing
       the run folder's logs would have removed signoff's command.log; `times` in a pipeline read
       0 s of CPU.
     - The asynchronous inputs had no clock; OpenSTA writes reports through its own stream; the
       query returns a group's paths; the version's command set; the run folder is shared with
       signoff; `times` runs in a subshell there.
     - cmp, pd and bg get an input delay of 0 on gclk, a 10 ns maximum delay and a hold false path
       (the reset's recovery is inside that bound); sta::redirect_string_begin/end and worst_slack;
       the minimum over paths; get_fanin and a report in place of property queries; the script
       deletes only its own files; CPU written to a file first.
   * - Model: with the static curve at eight points (bench model_full), env stayed at 0 V in every
       long stream: no symbol decoded at 150 to 250 mV (make model_streams at tt).
     - The curve's lookup read the points through arrays (real ap[1:8]) filled from the parameters
       and searched in a loop; OpenVAF compiled it without a message, and the model's env came out
       0 V with eight points (three points had given the expected env).
     - The lookup written out segment by segment, without arrays; the streams were run again.
   * - me_comp: sample 18 of the offset runs at -9.01 mV (extracted core, tt; offset sigma 2.369 mV
       over 30 samples, the others within +-4.01 mV), not traced to its devices.
     - Traced by finite differences on the nominal extracted core (tt, 0.1 V common mode, delvto
       of one device raised 2 mV, the comp bench's first triangle): offset per mV of Vth MA1 +0.925,
       MB1 -0.928, MD1 +0.725, ME1 -0.691, MF1 +0.745, MG1 -0.730. With sample 18's draws (MF1 -3.33,
       MD1 -2.50, MG1 +2.78, ME1 +1.30, MA1 -1.73, MB1 +0.26 mV) that is MF1 -2.48, MG1 -2.03, MD1
       -1.81, MA1 -1.60, ME1 -0.90, MB1 -0.24 mV, sum -9.06 mV against -9.01 simulated: every draw
       pushes the same way, the loads carry 7.2 mV (MF1 and MG1 most, each a draw near 3 sigma of
       its device), the pair 1.8 mV. The hand estimate's factor 1.65 (Id/gm of the pair over n Ut of
       the loads) applies to one mirror's current ratio; each trip point sees one mirror and the
       offset is their mean, so each load reaches the input at half of it, 0.69 to 0.75 (the ratio
       is about 1.45 at the trip, not 1.65). With the kit's A/sqrt(W L) these sensitivities give an
       expected sigma of 1.96 mV (schematic, tt): the first sizes sat at the 2.0 mV budget, and
       sample 18 took the 30 draws to 2.37.
     - New sizes (below): expected 1.73 mV from the same kind of sensitivities, 1.65 mV over 30
       samples at tt (schematic, ``signoff sim signoff/muster_edge.toml comp --corner
       tt,ss_cold,ff_hot --schematic --samples 30``).
   * - me_comp: decision 0.95 us at 10 mV overdrive on the schematic at tt (1.52 us extracted), against
       the plan's 0.5 us at every corner and common mode (comp bench with the decision steps).
     - The rising latch node charges about 0.2 pF of load gate over the 0.37 V between the latch's
       two levels (the low node collapses to about 20 mV) on the excess of its pair current over
       what the cross device sinks, about 13% of the tail at 10 mV; the output path adds 0.1 us on
       the schematic.
     - A swing clamp MX1/MX2 (nfet_01v8 W=1 L=2 between x1 and x2, gate at vb from a bias stack of
       four reference units into two diodes) holds the low node about 0.16 V under the high one;
       nfet_01v8 loads (W=4 L=0.5 unit, six diode and ten cross fingers, alpha 10/6) carry the
       matching on 2.6 times less gate area; seven tail units; pair pfet_01v8_lvt W=20 L=7.5; M7,
       M8 nfet_01v8 W=7 L=0.5. Schematic: 0.254 to 0.300 us at 10 mV over tt, ss_cold, ff_hot and
       the three common modes, at most 0.343 us over 30 samples a corner, 0.380 us at every
       crossing; hysteresis 30.3 to 37.0 mV nominal, 25.4 to 42.3 mV over the samples. The clamp
       takes about 43% of the width (56.7 mV without it at tt), so the width is the load ratio's
       less the clamp's share, held by the bias's ratios (xschem/me_comp.sch). Not run: the
       extracted core (the layout is drawn again from these sizes).
   * - me_comp, speed attempts that missed (development decks, tail of seven units, schematic, tt):
       sizing alone with lvt loads; nfet_01v8 loads without a clamp; a diode-connected lvt bridge as
       the clamp.
     - lvt loads: at an expected offset sigma of 1.8 mV or less the decision stayed at 0.82 us or
       more (pair W=40 L=4 or W=60 L=2.7, nine diode units); the fastest, 0.53 us, had 2.0 mV
       (five units). nfet_01v8 loads without a clamp: 0.57 us at 1.66 mV (W=3 L=1 units, four and six),
       but their Vgs, 0.1 V above lvt, left the pair 0.05 V at fs, 85 C, 1.6 V, 0.05 V input, and
       the width fell to 2 to 4 mV there (units W=2 and W=1, L=1.5). A diode-connected lvt bridge
       (gate and drain on the high node, nfet_01v8 loads) conducts only past its own threshold with body effect: the low node
       sat at 0.086 V, 0.57 to 0.52 us.
     - The gate-biased clamp above, whose distance is set by current-density ratios of like
       devices, and the loads' short wide unit with the pair at W/L 2.67 for the headroom.
   * - me_comp clamp bias, first versions: two or three pfet_01v8 W=0.42 L=8 in series (53 or 35
       nA), or four W=1 L=8, into load units under a long lvt diode: the width followed the lvt diode's size and the temperature
       (top diode W=1 L=8: 29.2, 30.4, 27.0 mV at ss_cold, tt, ff_hot; W=0.6 L=12: 12 mV at ff_hot).
     - The clamp's share of the width goes as exp(-Vc/(2 n Ut)); an lvt top diode against an
       nfet_01v8 clamp device puts a Vt difference with its own temperature drift into Vc; the
       narrow W=0.42 sources also scale with temperature unlike the tail's W=1 units.
     - Four of the reference's unit (W=1 L=8) in series, about 35 nA; top diode nfet_01v8 W=5.5 L=2
       like the clamp devices, bottom diode two load units: the width spans 30.3 to 37.0 mV over the
       corners and 27.0 to 41.3 mV over the crossings, PTAT as without a clamp.
   * - me_comp, other devices tried: native nfet_03v3_nvt (loads or clamp); the pair at W=18 L=9.
     - The native device passes 60 nA at 2 to 48 mV of Vgs over the corners (W=2 L=0.9, the longest
       of its model's bins), so it cannot turn a latch side off. The pair at W/L 2 gave 0.02 V more
       headroom at fs but 305 fF on each input against 258 fF (AC at 1 MHz, tt).
     - Not used; the pair at W=20 L=7.5 (259 to 270 fF at 0.1 V, 289 to 300 fF at 0.65 V, +5%).
   * - comp bench, decision steps: at ff, 85 C, 1.40 V (the supply-good check of the crossings,
       ``signoff sim crossings/macro.toml comp --corner ff_hot_1v6 --at vdd=1.40``) measure r5c3
       failed and voided the run; the failed figure's line printed the previous common mode's value
       before the error.
     - The common mode moved from 0.65 to 0.05 V in 2 us under vd at V- - 20 mV; at that marginal
       supply bg fell during the move, the glue preset the latch high, and the 5 mV rising step
       found cmp already high. The let that failed left the vector of the same name in place.
     - The common mode moves over 5 us, as in the first transient, and vd goes to V- - 20 mV after
       the move, which sets the low state whatever the move did; each decision figure is unlet
       after its print, so a failed one prints nothing. The run at 1.40 V then gives every figure.
   * - me_comp at fs, 85 C, 1.35 V supply (the level where the reference reports good there), 0.05 V
       input: width 11.9 mV (comp bench, ``--at vdd=1.35``, schematic; 24.7 mV with the first sizes,
       extracted); 28.4 and 41.1 mV at 0.1 and 0.65 V.
     - At low supply the pair's body (VDD) is nearer its source, the magnitude of its Vth and its Vsg fall, and the
       nfet_01v8 loads' high node leaves it 0.078 V of headroom at 0.05 V input.
     - Open (outside the 1.6 to 1.95 V range; the pair at W=18 L=9 gave 19.8 mV there for 18% more
       input capacitance). With the second pass's sizes (alpha 3, pair W=24 L=6.5): 22.2 mV at
       0.05 V, 29.6 and 34.3 mV at 0.1 and 0.65 V (the same command, extracted core).
   * - comp bench CPU with the decision steps: 10.4 s a run at tt on the schematic alone on the
       machine, against 3.6 s for the triangles alone; 93 runs (31 at each corner, -j 4) 250 s
       against 89 s.
     - A second transient of 76 us at a largest step of 10 ns (20 ns moved the delays by up to 4%,
       2 ns by under 0.5%); shorter holds saved 7% only.
     - None: the step's accuracy was kept. Open against the plan's 20 s a run only where the machine
       is loaded (README, CPU time).
   * - Active current with the new comparator: the macro while counting draws 3.248 uA at tt on the
       schematic (power bench, ``--schematic``), 2.908 uA with the first sizes, against the plan's
       3.2 uA (limit 4 uA).
     - Seven tail units (0.30 uA) and the clamp bias (35 nA).
     - Measured on the extracted core (power bench, tt): 3.2025 uA, against the 3.2 budget. Six tail
       units (second pass, below): 3.008 uA while counting, 2.547 uA after valid, 0.673 nA in
       power-down (``signoff sim signoff/muster_edge.toml power --corner tt``, extracted core).
   * - The frame at 250 mV peak (stretch row decode_250mv) and at 200 mV, extracted core: 7, 6
       and 7 symbol errors at tt, ss_cold and ff_hot at 250 mV (ss_cold decodes the delimiter, then
       data-0's low never ends, so its post gives no pulse width), 7 at 200 mV, tt (``signoff sim
       signoff/muster_edge.toml frame --corner tt,ss_cold,ff_hot --at amp=0.25 -j 3 --out
       build/f250_pre`` and ``--corner tt --at amp=0.2 --out build/f200_pre``, commit befc4a0).
     - The comparator decides too late for what the detector gives there. On the one-cycle means of
       env and avg (``python3 -m muster_edge.swing``), env - avg reaches -31.0 / -35.5 / -26.0 mV
       on the delimiter's fall (tt / ss_cold / ff_hot) and +32.1 / +35.2 / +27.7 mV on the weakest
       edge, the rise after a 2 us low, where it stays past 16 mV for 0.73 / 0.76 / 0.56 us (past
       the corner's own trip point, 16.1 / 14.5 / 17.7 mV: 0.72 / 0.86 / 0.46 us); at 200 mV, tt,
       -23.0 mV and +23.7 mV for 0.42 us. The comparator takes 1.52 us at 10 mV past a trip point
       (extracted, tt). Its schematic alone is optimistic here: a replay of the recorded env into
       the core, the low-pass and the glue (development deck, no carrier) decodes the 250 mV frame
       at ss_cold from the schematic, and fails it as the extracted core does once the drawn core's
       extracted wire capacitances are added to the schematic.
     - The comparator redrawn for speed on its own branch (about 0.3 us at 10 mV, schematic)
       decodes 250 mV at every corner (pulse width 0.092 to 0.116 us) and 200 mV at tt (0.115 us)
       with every block from its schematic (``--schematic``, ``--out build/f250_final_pre`` and
       ``build/f200_final_pre``). Drawn (me_comp second pass, below) and run on the extracted
       core (``make frame_250``, ``make frame_200``, commit 8f4a3c7): 0 errors at 250 mV at tt,
       ss_cold and ff_hot (pulse width error 0.1306 / 0.1199 / 0.1342 us) and at 200 mV at tt
       (0.1398 us).
   * - me_envdet, more env at small carriers for the 250 mV frame: R1 250 kohm with C1 5 x 5 um
       (183 kohm and 8.8 x 8.8 um) and Rb 150 kohm (200 kohm). The model's agreement with the
       transistors at ss_cold went from 0.085 to 0.105 us against 0.1 us (``signoff sim
       signoff/muster_edge.toml model --corner tt,ss_cold,ff_hot -j 3``; tt 0.052, ff_hot 0.074),
       and to 0.108 us with R1 250 kohm and Rb 200 kohm.
     - On the short record at 400 mV, ss_cold, the model's first low came out 2.170 us against the
       transistors' 2.065 us (2.120 against 2.035 before): the model's fitted detector (s_fast 0.95,
       tau_att 63 ns, tau_dec 115 ns) lags the larger R1's env where M1 barely conducts.
     - Not committed. What the change gives, from runs of the benches on that schematic in a working
       copy (the comparator of befc4a0, extracted): env - avg on the weakest edge at 250 mV +37.8 /
       +41.7 / +33.0 mV (+32.1 / +35.2 / +27.7), the envdet bench's 400 mV step 102.9 / 101.4 /
       101.9 mV (80.0 / 77.6 / 79.6), and 97.4 mV at fs, -20 C, 1.6 V (74.5); with the redrawn
       comparator's schematic and the drawn core's wire capacitances the replay decodes 200 mV at tt
       (5 errors without it). Rows it left met: decode and pulse_width at 400 mV and 0.8 V (at most
       0.317 us, ff_hot, 0.8 V; 0.348 before), the wake rows with the carrier off, at 400 mV and at
       0.8 V (17.15 to 18.36 us, data at least 0.998 of the supply), active and power-down current
       (2.824 uA, 0.672 nA at tt; unchanged), env at 0.8 V at most 575 mV (ff, 85 C, passives high),
       R1 C_env 76.1 ns at tt; the plan's budgets for the ripple on avg (2.29 mV at ff_hot) and R2's
       load (11.6 to 12.0% against 10%) move the wrong way. It waits for a model whose detector
       follows it at ss_cold.
   * - me_comp, drawn at the sizes of c2f3ce9 (extracted core, ``signoff sim
       signoff/muster_edge.toml comp --corner tt,ss_cold,ff_hot --samples 30``): decision at 10 mV
       0.48 to 0.65 us over the corners and common modes against the 0.5 us budget (0.25 to 0.30 us
       on the schematic); offset sigma 2.07, 2.10, 2.04 mV against 2.0; hysteresis 27.3 to 46.2 mV
       over the samples against 22 to 45; 3.2025 uA while counting against 3.2.
     - Decision: the output path, not the latch. Scratch copies of the run's netlist with wire
       capacitors removed: out2's alone (28.3 fF, its vertical line ran the comparator's whole
       height from M8 to the mirror M10 and the buffer over the tail) took 10 mV from 0.588 to 0.355
       us at tt; x1's and x2's (42.6 fF each) to 0.514. Offset: expected 1.81 mV from the extracted
       core's sensitivities (the loads reach the input at 0.69 to 0.82 mV per mV of Vth, weak
       inversion against the pair's moderate), 1.73 on the schematic; the fixed draws land on other
       devices once extraction renumbers them. Hysteresis: PTAT width (29.6 to 37.4 mV nominal)
       plus a 2.3 mV sigma, mostly the loads and MV1 (4 um2).
     - Second pass (xschem/me_comp.sch, layout/me_core.tcl): the output path drawn in row CA beside
       M8 (PMOS in an n-well island), out2 7.1 fF and o1 7.3 fF; the pair as an AB/BA quad (inp 23 fF
       against 44); alpha 18/6 with the clamp taking 69% of the width, which regenerates faster at
       the same load area and keeps the width flat over temperature (MV1 W=12 L=2); six tail units;
       pair W=24 L=6.5; M7, M8 W=14 nf=2; M9, M10 W=1 L=0.5; starving L=4; MX W=2 L=4, MV2 L=4;
       MS4 (below). Extracted core: 10 mV 0.376 to 0.442 us nominal (ss_cold worst), at most 0.536
       us over 30 samples a corner; offset sigma 1.44, 1.47, 1.42 mV (expected 1.50 mV at tt);
       hysteresis 32.0 to 34.5 mV nominal, 28.0 to 40.5 over the samples; margin at least 12.3 mV;
       3.008 uA while counting (same commands, power bench at tt).
   * - me_comp second pass, attempts that missed (development decks on copies of the extracted
       netlist, wire capacitors of the redrawn nets scaled to estimates, then the drawn core).
     - Loads 1.5 or 1.7 times the area at alpha 2 (8 + 16 or 9 + 18 units a side): expected offset
       1.61 or 1.56 mV but 0.57 or 0.63 us at 10 mV at ss_cold with six tail units (x1 and x2 at 0.8
       of their wire, out2 and o1 at 0.2 and 0.3), 0.45 us even with no wire capacitance on those
       four nets: the loads' gates are most of each latch node's 190 fF. The pair at W/L 6 to 13.5
       at the same area (faster, less offset from the loads) left 10 to 4 mV of width at 0.05 V input
       at fs, hot, 1.6 V. A seventh tail unit as fingers of
       W=0.93 (6.5 units): another model bin, 0.1 uA more while counting, 3.145 uA estimated. M7, M8
       as nfet_01v8_lvt: 0.2 to 0.5 uA more with out high (the off side conducts at the clamp's
       level) and 1.2 to 1.9 us at tt; at L=0.15 or 0.25 0.66 to 1.05 us at ss_cold against 0.51;
       as W=3.5 fingers (nf=4) 0.035 us slower (another model bin, less current at the latch's
       level). A mirror ratio of 0.5 to 2: one edge faster, the other
       slower. MV1 as two or four load units with alpha 3: the width rose from 31 to 36 or 30 to 38
       mV from ss_cold to ff_hot (one unit 32.6 to 34.7, W=4 L=2 fell 35.9 to 30.8). A lower width
       target (30 or 31 mV) made no decision faster. The first drawing of the final sizes: out2 9.2
       fF and o1 9.3 fF with the output path's gate lines under M7 and M8 (0.452 us at ss_cold).
     - The sizes and drawing above: alpha 3 with a strong clamp and the cross devices' area for the
       offset, the pair at W/L 3.69 for headroom (28.9 mV of width at 0.05 V input at fs, hot,
       1.6 V, extracted, against 25.8 before), the output path's gate lines under its own shallow
       devices (out2 6.9 fF, 0.436 us at ss_cold, before MS4 and the larger mirror below).
   * - me_comp second pass, not met or not run: the decision at 10 mV over the crossings reaches
       0.545 us (ff_pass_high: the reference's current with high resistors) and 0.509 us (fs_hot_1v6)
       (``signoff sim crossings/macro.toml comp --corner`` each crossing, extracted core), and the
       worst mismatch sample 0.536 us at ss_cold; both are printed, not judged (the budget is 0.5 us
       nominal at the three corners).
     - The tail follows the reference's current, which falls with the resistor's corner; the
       samples' spread of the decision follows the second stage's mirror and the latch's mismatch.
     - Open. Run with the final sizes: comp (three corners, 30 samples, and every crossing), wake
       (three corners, carrier off, 0.4 and 0.8 V), power and frame at tt (400 and 250 mV: no symbol
       error, widths within 0.123 and 0.131 us), me_core.toml. Not run: the frame, ramp, startup,
       refloop, envdet and model benches at ss_cold and ff_hot, the crossings' core, wake and frame
       runs, and the whole ``signoff run signoff/muster_edge.toml``.
   * - me_comp second pass, before MS4: the wake bench (``signoff sim signoff/muster_edge.toml wake
       --corner tt,ss_cold``, extracted core) printed no valid_us at either corner with the carrier
       off, at 0.4 or at 0.8 V: cmp fell 0.85 us after arm (tt, carrier off) and stayed low at count
       40, so the release never came. The frame at tt still decoded (its carrier comes on before the
       delimiter and raised cmp).
     - In preset MS1 holds x1 low, and the clamp MX1/MX2 (gate vb at 0.97 V, W/L 0.5) tied x2 to it:
       both latch nodes sat at 5 and 9 mV, so the latch was let go balanced and the release's
       kickback through the pair (env - avg -3 mV on the 1 pF and 2 pF sources) set its state. The
       strong clamp of alpha 3 made it the wrong state; the sizes before relied on the same balance.
     - MS4 (nfet_01v8 W=0.42 L=0.5, vb to VSS, gate preset): the clamp is off in preset, x2 stands at
       its diode's level (0.47 V at tt) and the latch is let go in the out-high state; vb returns in
       about 3.7 us on the clamp bias's 35 nA, the width falling from about 100 mV to 32 meanwhile.
       Wake bench: valid 17.55 to 18.36 us at tt, ss_cold and ff_hot, carrier off, 0.4 and 0.8 V;
       cmp high at count 40 in every run; the power bench's counting current fell to 3.008 uA.
   * - me_comp second pass: the second stage's mirror at W=0.5 L=0.5 (11.7 mV Vth sigma a device)
       left one sample of 30 at 0.70 us at 10 mV, falling, at ss_cold (comp bench, 30 samples,
       extracted core; the others at most 0.52 us).
     - The mirror's mismatch moves out2's balance against the latch: 20, 40 and 60 mV between M9 and
       M10 took the falling decision from 0.43 to 0.48, 0.57 and 0.72 us at ss_cold (development
       decks on the extracted core).
     - M9, M10 at W=1 L=0.5: 0.003 us more nominal; the next 30 samples (another drawing, another
       numbering of the devices) at most 0.536 us. Not traced to that sample's draws.
   * - refloop, CI run of 8f4a3c7 (``signoff run signoff/muster_edge.toml``): ref_stability gave
       no value at any corner; the bench stopped with "expected one PMOS from vbias into an NMOS
       diode (M3), found 2".
     - benches/refloop.py finds M3 (where it breaks the reference's loop) by its connections: a
       PMOS gated by vbias whose drain is an NMOS diode. The comparator's clamp bias (MQ1..MQ4,
       gated by vbias, into the diode MV1) has the same connections.
     - M3 is the one whose diode's node also gates an NMOS with vbias on its drain or, as the
       extraction may list a symmetric device, its source (M2, which closes the loop). ``signoff
       sim signoff/muster_edge.toml refloop --corner tt,ss_cold,ff_hot`` (extracted core): loop
       gain -9.541 / -9.364 / -9.652 dB, branch 142.48 / 110.18 / 187.88 nA, broken and unbroken
       equal.
   * - model bench, CI run of 8f4a3c7: model_agreement 4.25 us at ss_cold (the short record's
       first low missing on transistors: cmp stayed high through it), 0.234 us at tt (that low
       1.84 us on transistors, 2.07 on the model), 0.033 us at ff_hot.
     - The short record's stand-in sequencer raised rel 2 us after arm, and its first low came 3 us
       after arm. Since MS4 the comparator's clamp is off in preset and vb returns after it on the
       clamp bias's 35 nA; until then the latch's width is larger than the 55 mV that the low
       gives. Time from the end of preset to vb at 90 / 95 / 99% of its level (a copy of the
       model bench's short deck, vb saved, extracted core): 2.95 / 3.21 / 3.68 us at tt, 4.19 /
       4.54 / 5.39 us at ss_cold, 2.03 / 2.24 / 2.63 us at ff_hot. me_seq releases 16 clock
       periods (6.4 us) after arm, so in the macro vb is back 1.0 us before the release at
       ss_cold; the stand-in's 2 us were not the sequencer's.
     - The stand-in raises rel 6.4 us after arm, as me_seq does from count 24 to count 40, and the
       short record's lows and the model frame start 4.4 us later (model/bench.py). ``signoff sim
       signoff/muster_edge.toml model --corner tt,ss_cold,ff_hot``: pw_diff_us 0.0459 / 0.0636 /
       0.0334 us, the model frame 0 errors at each. The clamp's return is not run at the
       crossings, and no row judges it (the frame bench's delimiter comes about 19 us after arm).
   * - me_envdet with the carrier on in power-down and while active (bench power_rf, tt, the
       circuits of f2dfbee, core extracted: ``signoff sim signoff/muster_edge.toml power_rf
       --corner tt --at amp=0.4,0.8``): power-down 50.43 nA at 0.4 V and 2391 nA at 0.8 V peak
       (limit 10); at 0.8 V 4.897 uA while counting and 4.399 uA after valid (limit 4). The power
       bench takes power-down and counting with the carrier off, and its window after valid holds
       5.5 us of carrier at 400 mV, where the path carries nA.
     - The clamp Mc returned to VDD through the diode Mcd. Whenever x's trough went an lvt
       threshold below VSS, Mc fed x's DC current (out through M1 and R1 to VSS) from the supply:
       in power-down nothing else holds x, so from 400 mV peak up; with the bias on, 1.82 uA at
       0.8 V, tt (envdet bench: the detector's supply 2.96 uA at 0.8 V against 1.15 uA with the
       carrier off). The README printed that current; no row counted it.
     - Mc's far side on VSS, Mcd removed: the carrier, through Cc, feeds M1's DC current, and the
       supply none of it. Same structure otherwise. power_rf at tt (``signoff sim
       signoff/muster_edge.toml power_rf --corner tt --at amp=0.4,0.8``, the bench as committed):
       power-down 0.661 nA at 0.4 V and 0.910 nA at 0.8 V peak; at 0.8 V 2.997 uA counting and
       2.500 uA after valid. envdet (tt / ss_cold / ff_hot): the detector's supply at 0.8 V
       1.14 / 0.88 / 1.50 uA, x's trough -490 / -510 / -472 mV, env at 0.8 V 428 / 349 / 514 mV
       (tt 436 before), the 400 mV step 79.3 / 77.2 / 79.3 mV (79.3 at tt before, the same
       bench). At the crests Mc now has 0 V gate-source: its current out of x at idle is 0.005 /
       0.0001 / 0.19 nA. At the 14 crossings the junctions carry at most 74 nA (4.7% of the
       path, fs, 85 C), against 61 nA (3.8%) before.
   * - power_rf's first cut (power-down window from 2 us, time step T/12 at 0.8 V and T/6 at
       0.4 V, as the frame deck): with the mended detector the post refused the 0.8 V run, the
       supply absorbing 4.97 nA on average over 2 to 5.6 us; the same deck at T/6 gave +0.24 nA.
     - Two causes. In power-down the carrier lifts env and, through R2, avg; the supply takes
       charge back as avg settles (whole-period means -266, -72, -45 ... nA from 0.4 us, falling
       1.58-fold a period: 0.87 us, avg's time constant), and the window opened at 2 us, inside
       that transient. And the mean is a small difference of currents that swing by tens of
       microamps: extrapolated to the end of the transient the draw was 0.9 nA at T/12 and
       5.3 nA at T/6.
     - The power-down window opens at 8 us (pd falls at 11 us), and the step is T/12 of the
       carrier at every amplitude. At 0.8 V peak, tt, that window gives 0.91 nA at T/12 (the
       bench) and 0.65 nA at T/24 (a copy of the bench's deck run to 11 us).
