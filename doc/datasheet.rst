muster-edge datasheet
=====================

muster-edge is the downlink demodulator hard macro of a batteryless UHF RFID sensor tag on SKY130.
It takes the reader's PIE-coded carrier at the rectifier node (amplitude-keyed at 80 to 100% depth,
0.4 to 0.8 V peak after the tag's limiter) and gives a clean data bit, with a power-down pin, a
defined wake-up and an output that holds high until valid. A threshold-tracking envelope detector
(the carrier coupled onto an nfet_01v8_lvt diode held near its threshold by a replica) gives env; a
res_high_po and MIM low-pass of about 0.92 us gives its delayed average avg; a comparator with a
PMOS input pair and a cross-coupled load slices env against avg with about 30 mV of hysteresis, so
it needs no fixed threshold. A beta-multiplier reference with start-up and a bias-good flag biases
it; an always-on glue clamps the output; a SystemVerilog sequencer releases it 40 clocks after
bias-good, at a clock where the comparator reads high.

Every figure below names the run that made it and whether it comes from the schematic, the
extracted core (me_comp and me_ref drawn as me_core, capacitance-only extraction; the detector,
low-pass and glue stay schematic) or the model (model/muster_edge.va).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.6 to 1.95 V; VSS is the substrate
   * - rf
     - input
     - the rectifier node: the carrier at 0.4 to 0.8 V peak (benches: 50 ohm into 0.5 pF,
       860 MHz); coupled into the detector through a 22 um by 22 um MIM capacitor
   * - pd
     - input
     - power-down, active high: every analog branch off, data high, valid low, the sequencer in
       reset; at tt 0.665 nA with the carrier off, 0.661 and 0.910 nA with it flat at 0.4 and 0.8 V peak (CI run of 4ca2db6)
   * - clk
     - input
     - the 2.5 MHz logic clock on the macro's supply; gated inside by pd and bias-good
   * - data
     - output
     - the demodulated envelope: low during a PIE low; high in power-down and until valid; drives
       a flip-flop's D pin
   * - valid
     - output
     - high once data follows the carrier (17.55 to 18.36 us after pd falls, bench wake, CI run of 4ca2db6)

Operating conditions
--------------------

Supply 1.6 to 1.95 V; -20 to 85 C; carrier 0.4 to 0.8 V peak at rf (the stretch row asks for
250 mV), 80 to 100% depth, Tari 6.25 us (the benches' records; the decoder's rules hold to 25 us),
PW 2 us, 0.5 us edges (slower edges are outside these conditions: with the air interface's
slowest, 0.33 Tari, the decoded lows fail the pulse-width limit); clock 2.5 MHz. The corners
that every row is judged at: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, passives high), ff_hot
(ff, 1.95 V, 85 C, passives low); signoff/muster_edge.limits.toml holds them.

Results
-------

Every row of the specification and of the project, with its limit, worst figure, where it falls,
its range over the corners and its status, as ``signoff run signoff/muster_edge.toml`` printed it
(spec/table.md) in the CI run of commit 4ca2db6: ``.ci/run`` on a fresh clone with an empty HOME,
which ended SIGNOFF PASS for both configurations, with the four planted faults caught. The margin
of each row is its worst figure against its limit; README, Results, gives it row by row. "met on the schematic" is signoff's
wording for a configuration whose detector, low-pass and glue are schematics; the core in those
runs is the extracted one. The model rows (model_agreement, model_frame) come from the model
against the transistors; the sequencer rows from its RTL bench and its routed netlist.

.. include:: datasheet_table.rst

The supply currents and their carrier: the power-down row (pd_current) and the active row
(active_current) come from bench power, whose power-down and counting windows have the carrier off
and whose window after valid holds 5.5 us of carrier at 400 mV; the rows that name a carrier flat
at 0.4 or 0.8 V peak (pd_current_carrier, active_counting_carrier, active_after_valid_carrier) come
from bench power_rf, with the carrier on from 0.1 us to the end of the run, as on a batteryless
tag, whose supply exists only while the reader's carrier is there. The detector's clamp takes x's
DC current from VSS, so the carrier, not the supply, pays for it.

The drawn core alone (``signoff run signoff/me_core.toml``): DRC no violation, LVS matched, and
core_hysteresis, the comparator's hysteresis on the extracted core at three common modes, 20 to
50 mV at every corner (README, Results, names the run).

Curves
------

The detector's static curve (env, the mean over a carrier cycle, against the carrier's peak), at the
three corners, from the block runs of the model's parameters (bench model_full, transistors with
the core extracted):

.. image:: ds_env_curve.png

The standard frame at 400 mV peak, tt, on transistors (core extracted; ``make frame`` on a fresh
clone of commit 4ca2db6, 0 symbol errors, pw_error_us 0.1234):

.. image:: frame_tt_0.4.png

Hysteresis at the three corners and three common modes, and the offset of 30 mismatch samples at
tt (bench comp, core extracted):

.. image:: ds_comparator.png

The wake sequence at tt with the carrier flat at 400 mV (bench wake, core extracted): pd falls at
1 us; env and avg settle once bias-good turns on the detector's bias; arm lets the comparator's
latch go at count 24; valid rises at the first clock after count 40 with the comparator high:

.. image:: ds_wake.png

Supply current against time at tt (bench power, the gate-level sequencer, core extracted): power-down,
the wake and count, then after valid, with 5 us of carrier:

.. image:: ds_current.png

The core's layout (me_comp and me_ref as one cell, Magic):

.. image:: me_core_layout.png

The model
---------

The model against the macro on the short record at tt (bench model, CI run of 4ca2db6; env and avg of
the transistors are means over a carrier cycle):

.. image:: ds_model_short.png

model/muster_edge.va works on the carrier's envelope. Its parameters come from block runs at the
same corner (model/bench.py, bench model): the detector's static curve and its droop, attack and
decay; the low-pass's time constant and the share of env's fast moves that reaches avg; the
comparator's trip points, its decision delays after 10 and 40 mV steps (an input pole and a
bistable state, ``tau_c dx/dt = tanh(g (vf - vos + vh/2 x)) - x``, without events); and the
comparator's input-referred noise, an estimate from .noise (integrated from 1 kHz to the detector's
band, about 2 MHz) since ngspice has no periodic noise analysis and its devices are silent in a
transient. The model and the macro then run one short record at 400 mV (model_agreement: the
largest difference of the decoded widths of two lows and the high between them), and the model
runs a full frame with TRcal and 16 symbols with the noise estimate on (model_frame). The table
above gives both; each run of the bench also prints the CPU time of the transistors and of the
model for each symbol (README, The model).

Symbol error against the carrier's amplitude, from the model (``make model_streams`` on commit
4ca2db6: model/stream.py on the parameters of bench model_full at each corner; noise on, an
estimate from .noise). Each point is 100 frames of delimiter, data-0, RTcal, TRcal and 16 random
data symbols (fixed seeds), 2000 symbols; a point with no error bounds the symbol error rate below
3/2000 = 1.5e-3 at 95% confidence, and is drawn there. Errors count symbols decoded wrong, missing
or extra, so a point can count more errors than symbols sent. The model decodes every symbol from
250 mV peak up at every corner and depth, at 200 mV at ss_cold (80% depth) and at tt and ss_cold
(100%), and at 150 mV only at ss_cold, 100%. At 200 mV, 80% depth it fails at tt and ff_hot, while
the transistors' frame there decodes with no error at tt (below): the model's parameters come from
a fall and a rise at 400 mV, and at 200 mV, tt, it is pessimistic.

.. image:: ds_symbol_error.png

.. include:: datasheet_streams.rst

Below 400 mV on transistors
---------------------------

The standard frame (delimiter, data-0, RTcal, data 0110; 80% depth, Tari 6.25 us, PW 2 us, 0.5 us
edges) at 250 mV peak at the three corners (``make frame_250``: the stretch row decode_250mv, also
judged in CI; these rows from the CI run of commit 4ca2db6, its frames read by the post and
``muster_edge.swing`` as ``make frame_250`` reads them) and at 200 mV at tt (``make frame_200`` on
commit 8f4a3c7, before the detector's clamp moved its far side from VDD to VSS; not run since), the
core extracted and the other blocks schematic. The env - avg figures are on one-cycle means of env and avg
(``python3 -m muster_edge.swing``); the weakest edge is the rise after a 2 us low.

.. list-table::
   :header-rows: 1

   * - corner, peak
     - symbol errors
     - pulse width error, us
     - valid, us
     - delimiter's fall, env - avg, mV
     - weakest rise, env - avg, mV
     - weakest rise past 16 mV, us
     - env step, mV
   * - tt, 250 mV
     - 0
     - 0.1306
     - 18.566
     - -29.56
     - +31.18
     - 0.674
     - 48.83
   * - ss_cold, 250 mV
     - 0
     - 0.1199
     - 19.366
     - -34.00
     - +35.35
     - 0.799
     - 51.61
   * - ff_hot, 250 mV
     - 0
     - 0.1340
     - 18.565
     - -25.00
     - +26.75
     - 0.507
     - 45.57
   * - tt, 200 mV
     - 0
     - 0.1398
     - 18.566
     - -22.33
     - +23.22
     - 0.378
     - 36.19

At 200 mV, tt, the rise after a 2 us low stays past 16 mV for 0.38 us, about the comparator's
decision delay at 10 mV of overdrive (0.38 to 0.44 us over the corners, comp bench): that frame has
the least to spare. Other corners at 200 mV, and other edges, depths and Tari, are not run.


The sequencer
-------------

rtl/me_seq.sv: reset by pd or by bias-good falling, at any count; a two-flop synchroniser; arm at
count 24; the release at the first clock after count 40 at which the twice-synchronised comparator
is high; its own clock stopped after the release. tb/me_seq_tb.sv checks every clock edge against
that rule, the release with the comparator low at the terminal count (review R6), resets at every
count, and the stopped clock; tb/me_seq_reset_tb.sv fails on any unknown output after reset
(bench seq_tb). flow/run.sh routes it with the kit's stock OpenROAD flow on sky130hd and times the
routed netlist with OpenSTA at the slow and the fast library with a 5% derate (bench seq_flow);
the table above gives its slacks and violations.
