# muster-edge

muster-edge is the downlink demodulator hard macro of a batteryless UHF RFID sensor tag on
SKY130: the reader's PIE-coded carrier (amplitude-keyed at 80 to 100% depth, 0.4 to 0.8 V peak at
the rectifier node) in, a clean data bit out, with a power-down pin, a defined wake-up and an
output that holds high until valid. A threshold-tracking envelope detector (the carrier coupled
onto a diode held near its threshold by a replica) gives the envelope, which a hysteretic
comparator slices against its own delayed average, so it needs no fixed threshold; a
beta-multiplier reference with start-up and a supply-good flag biases it, an always-on glue
clamps the output, and a SystemVerilog sequencer lets the comparator's latch run at count 24 and
releases the output at the first comparator-high clock after count 40, through a latch in the glue
that passes the release only while the comparator itself reads high, so it never cuts a PIE low.

The comparator and the reference are drawn as one cell, `me_core` (Magic, `layout/me_core.tcl`),
and every macro bench simulates its extracted netlist; the detector, low-pass and glue are
xschem schematics and the macro is hand-written SPICE. Each figure below says whether it comes
from the schematic or the extracted core.

## Block diagram

```
                 vbias (a PMOS copy of the reference current, enabled by bg)
                   |
            +------v------------------+ env       +---------+ avg
 rf -Rs-+-->| me_envdet               |---+------>| me_lpf  |------> inn +---------+ cmp   +----------+
        |   | Cc -> x, x held near    |   |       | R2, C2  |            | me_core:| ----->| me_clamp |--> data
      C_rf  | Vth by replica Mr + Rb; |   |       | 0.92 us |            | me_comp |       | always-on|--> valid
        |   | M1 lvt diode at x,      |   +--------------------------> inp| PMOS in,|<------| glue     |
       VSS  | Mc to VSS; R1||C1 76 ns |                                  | x-coupled| preset +----------+
            +-------------------------+                                  | load,inv|  ^  ^  ^  ^   | gclk =
                                                                         +---------+  |  |  |  |   | clk.!pd.bg
 pd ------+--------------------------------------------------------------------------+  |  |  |   v
          v                                                                          bg |  |  | +--------------+
      +-------------------------------------------------+                               |  |  +-| me_seq (SV)  |
      | me_core: me_ref, beta multiplier (K = 8),       |--vbias--> comp tail, detector |  +----| sync, arm at |
      | start-up, bias-good = current good AND supply   |--bg---------------------------+-----> | 24, count 40,|
      | good (about 1.45 V)                             |                           arm, rel <--| release at   |
      +-------------------------------------------------+                                     | cmp high     |
 clk ---------------------------------------------------------------> me_clamp               +--------------+
                                                                       cmp ------------------> me_seq
```

## Results

Every figure in this section comes from one CI run of this design: `.ci/run` on a fresh clone with
an empty HOME (commit 4ca2db6, with ../shared beside it for the lock check; `make check`: the 71
tests, then `signoff run` of both configurations; exit 0; 6619 s on this machine, of which the first
42 minutes had another copy of the same CI, on another clone of the same commit, running beside it
and were stopped then; CPU time, below). The CI run of 236a698 (the same circuits and benches; a
fresh clone, an empty HOME, alone on the machine; exit 0, 5861 s) gave the same figure in every
row and both SIGNOFF PASS. The
frame deck, and the wake deck with a carrier, run at a fixed time step (T/6 of the carrier's period
at 400 mV and under, T/12 at 0.8 V; `benches/frame.sp`, doc/failures.rst). "Extracted" means the
extracted me_core (comparator and reference) with the detector, low-pass and glue from their
schematics, as every macro bench runs; comp and core run the extracted core alone. Worst is the
worst over the corners (tt, ss_cold, ff_hot) and amplitudes that a row names. `signoff run
signoff/muster_edge.toml` ends **SIGNOFF PASS** (every row met, the stretch rows decode_250mv and
pd_current_fast_hot with them; the three planted faults of this configuration caught), and
`signoff run signoff/me_core.toml` ends **SIGNOFF PASS** (with the layout fault caught).
`signoff/pending` holds one row, cpu_budgets (CPU time, below). The three rows that name a flat
carrier (bench power_rf) judge the supply currents with the carrier on throughout the window; the
locked active_current and pd_current rows are measured by bench power, with the carrier off in
power-down and while counting.

| row | limit | worst figure (corner) | other corners | margin | source |
|---|---|---|---|---|---|
| decode_typical | 0 symbol errors at 400 mV, tt | 0 | | met | extracted |
| decode | 0 errors at 400 mV and 0.8 V, every corner | 0 (all six runs) | | met | extracted |
| pulse_width | at most 0.4 us | 0.2952 us (ff_hot, 0.8 V) | tt 0.2757, ss_cold 0.2395 at 0.8 V; 0.1234 / 0.1077 / 0.1315 at 400 mV (tt / ss_cold / ff_hot) | 26% | extracted |
| decode_250mv (stretch) | 0 errors at 250 mV | 0 (all three corners) | pulse width error 0.1306 / 0.1199 / 0.1340 us (Below 400 mV) | met | extracted |
| hysteresis | 20 to 50 mV | 31.96 mV (ff_hot) | up to 34.49 (ss_cold); three common modes 0.1, 0.65, 0.05 V | 60% over the floor | extracted |
| offset_sigma | at most 2.5 mV, 30 samples at tt | 1.436 mV | | 43% | extracted |
| offset_sigma_budget (project, U1) | at most 2.0 mV, 30 samples at tt | 1.436 mV | | 28% | extracted |
| hysteresis_samples (project, U1) | 22 to 45 mV in every sample, every corner and common mode | 28.03 to 40.54 mV (ss_cold, sample 29 the highest) | 270 values | 10% under the ceiling | extracted |
| hysteresis_margin | at least 0 in every sample | 12.33 mV (ff_hot, sample 13) | 270 values, 12.33 to 19.45 | met | extracted |
| wake_time | at most 20 us, 400 mV | 18.356 us (ss_cold) | tt 17.556, ff_hot 17.555 | 8% | extracted |
| wake_time_carriers (project, T1) | at most 20 us, carrier off and 0.8 V | 18.356 us (ss_cold) | 17.554 to 18.356 | 8% | extracted |
| wake_output_high | at least 0.9 of the supply | 0.9990 (ss_cold) | 0.9994 tt, 0.9997 ff_hot | met | extracted |
| wake_output_high_carriers (project, T1) | at least 0.9 | 0.998 (ff_hot, off) | 0.9990 to 0.9997 | met | extracted |
| active_current | at most 4 uA, tt; counting with the carrier off, after valid with 5.5 us of 400 mV carrier (bench power) | 3.008 uA (counting; 2.547 after valid; the detector's bias counted) | ff_hot 3.968 (not judged) | 25% (the plan's 3.2 uA budget met) | extracted |
| pd_current | at most 10 nA, tt; carrier off (bench power) | 0.665 nA | | met | extracted |
| pd_current_fast_hot (stretch) | at most 50 nA at ff_hot; carrier off | 5.45 nA | | met | extracted |
| pd_current_carrier (project) | at most 10 nA, tt, carrier flat at 0.4 and 0.8 V peak throughout (bench power_rf) | 0.910 nA (0.8 V) | 0.661 at 0.4 V | 91% | extracted |
| active_counting_carrier (project) | at most 4 uA, tt, counting, carrier flat at 0.8 V peak | 2.997 uA | | 25% | extracted |
| active_after_valid_carrier (project) | at most 4 uA, tt, after valid, carrier flat at 0.8 V peak | 2.500 uA | | 37% | extracted |
| ref_startup | at most 20 us after the ramp | 0 us (bg and the current settle before the ramp ends) | all three corners | met | extracted |
| ref_stability | loop gain at most -3 dB | -9.364 dB (ss_cold) | tt -9.541, ff_hot -9.652 | met | extracted |
| ramp_valid_supply (project, R4) | valid above 1.4 V of supply | 1.469 V (tt) | ss_cold 1.492, ff_hot 1.475 | 5% | extracted |
| ramp_output_high (project, R4) | data at least 0.9 of the supply before valid | 0.9995 (all three) | | met | extracted |
| core_hysteresis (me_core) | 20 to 50 mV | 32.00 mV (ff_hot) | up to 34.44 (ss_cold) | met | extracted |
| model_agreement | model's widths within 0.1 us of the transistors', every corner | 0.0633 us (ss_cold) | tt 0.0461, ff_hot 0.0324 | 37% | model against extracted |
| model_frame | 0 errors, full frame with TRcal and 16 symbols, 400 mV, noise estimate on | 0 (all three) | | met | model |
| seq_bench | 0 failures of the sequencer's self-checking bench | 0 | | met | RTL (Icarus) |
| seq_reset | 0 unknown outputs after reset | 0 | | met | RTL (Icarus) |
| seq_slow_setup, seq_slow_hold | slack at least 0, slow library, 5% derate | 9.340 ns, 0.671 ns | | met | routed (OpenROAD, OpenSTA) |
| seq_fast_setup, seq_fast_hold | slack at least 0, fast library, 5% derate | 9.714 ns, **0.204 ns** | | met | routed (OpenROAD, OpenSTA) |
| seq_routed | 0 detailed-route and antenna violations | 0 | | met | routed |

The comparator's decision delay (comp bench, same CI run, extracted core; printed, not a row): a
step from 40 mV past one trip point to 5, 10 or 20 mV past the other, driven directly at the
comparator's inputs, to out through VDD/2, in us. The budget is 0.5 us at 10 mV at every corner and
common mode, rising and falling.

| corner | common mode, V | 5 mV rise / fall | **10 mV rise / fall** | 20 mV rise / fall |
|---|---|---|---|---|
| tt | 0.1 | 0.506 / 0.492 | **0.420 / 0.398** | 0.334 / 0.310 |
| tt | 0.65 | 0.516 / 0.500 | **0.429 / 0.405** | 0.341 / 0.317 |
| tt | 0.05 | 0.505 / 0.492 | **0.420 / 0.397** | 0.334 / 0.310 |
| ss_cold | 0.1 | 0.510 / 0.515 | **0.429 / 0.425** | 0.347 / 0.342 |
| ss_cold | 0.65 | 0.526 / 0.529 | **0.442 / 0.437** | 0.357 / 0.352 |
| ss_cold | 0.05 | 0.509 / 0.515 | **0.428 / 0.425** | 0.347 / 0.342 |
| ff_hot | 0.1 | 0.505 / 0.476 | **0.414 / 0.377** | 0.326 / 0.288 |
| ff_hot | 0.65 | 0.512 / 0.481 | **0.421 / 0.382** | 0.331 / 0.293 |
| ff_hot | 0.05 | 0.506 / 0.475 | **0.415 / 0.376** | 0.326 / 0.288 |

At 10 mV every figure is within the 0.5 us budget: 0.442 us at worst (ss_cold, 0.65 V, 12% to
spare). A step past it: over the 30 mismatch samples of each corner the 10 mV decision reaches 0.464
us at tt, **0.536 us** at ss_cold (sample 8, falling, 0.65 V) and 0.442 us at ff_hot, and the 5 mV
decision 0.622 us (same sample); at the crossings (every corner the specification's ranges allow;
the same circuits, extracted, `signoff sim crossings/macro.toml comp`, outside CI: doc/failures.rst)
the nominal 10 mV decision reaches 0.545 us (ff, passives high). Neither is judged; the budget is
set at the three corners, nominal.

Rows with less than 20% to spare: hysteresis_samples (40.54 of 45 mV in one sample at ss_cold),
wake_time (18.36 of 20 us at ss_cold: 16.8 us of the sequencer's count is fixed by the plan's 40
cycles at 2.5 MHz), and the project's ramp row (1.469 V against the comparator's 1.4 V). At the
crossings the supply-good level falls to 1.343 V (fs, 85 C; startup bench, doc/crossings.rst),
under that project row's 1.4 V, which was set at the three corners; the ramp bench is not run at
the crossings. The plan asks that the level lie above the comparator's lowest working supply: at
1.35 V (fs, 85 C) the redrawn comparator keeps 22.2, 29.6 and 34.3 mV of hysteresis at 0.05, 0.1
and 0.65 V input (comp bench, `--at vdd=1.35`, extracted, outside CI; doc/failures.rst); 1.343 V
itself is not run. After preset ends the
comparator's clamp bias takes 3.7 us (tt) to 5.4 us (ss_cold) to return, inside the 6.4 us from arm
to the release (doc/failures.rst); this is measured at the three corners only.

Planted faults (patches in tests/faults/ that signoff applies to a copy; all four caught in the
run named above): the comparator's cross-coupled pair drawn at the diode loads' size (alpha = 1),
caught by hysteresis (1.88 mV at ff_hot, 1.88 to 4.00 mV over the nine runs); the input pair's
dummy tied to inp in the core's layout, caught by LVS (signoff/me_core.toml); the low-pass's R2
drawn with a slipped unit (45.6 um for 456 um), which moves the model's parameters, caught by
model_frame (20 errors at each corner); the sequencer's terminal count one short, caught by
seq_bench (429 failures).

The frame at typical, 0.8 V peak and 400 mV peak (generated by `muster_edge/plot.py` from a fresh
clone's `make frame` runs with an empty HOME, commit 4ca2db6, the circuits of the CI run above, the
core extracted: 0 errors, pw_error_us 0.1234 at 400 mV and 0.2757 at 0.8 V; `make frame` makes the
same plots in build/frame):

![frame at 0.8 V, tt](doc/frame_tt_0.8.png)
![frame at 400 mV, tt](doc/frame_tt_0.4.png)

## Use in a tag

Pins of `muster_edge` (spice/muster_edge.spice):

| pin | what it is |
|---|---|
| VDD, VSS | the supply, 1.6 to 1.95 V; VSS is the substrate |
| rf | the rectifier node, after the tag's limiter: the reader's carrier at 0.4 to 0.8 V peak (the benches drive it from 50 ohm into 0.5 pF); the detector couples to it through its Cc (MIM, 22 um by 22 um) |
| pd | power-down, active high: every analog branch off, data held high, valid low, the sequencer in reset; at tt 0.665 nA with the carrier off (pd_current), 0.661 and 0.910 nA with it flat at 0.4 and 0.8 V peak (pd_current_carrier) |
| clk | the tag's 2.5 MHz logic clock, on the macro's supply; gated at its first gate by pd and bias-good, so it may keep running in power-down |
| data | the demodulated envelope: high while the carrier is on, low during a PIE low; held high in power-down and until valid |
| valid | high once data follows the carrier |

Wake: pd falls; the reference starts and bias-good rises within 1.67 us (ss_cold); the sequencer
counts 40 clocks (16 us at 2.5 MHz) and releases data at the first clock after that at which the
comparator reads high, so a release never cuts a PIE low short. Enable to valid is 17.55 to 18.36 us
over the corners (wake_time, at most 20 us), with data high before it (wake_output_high). Power it
down with pd, not by removing clk: the count restarts at every wake. A supply that sags below the
supply-good level (about 1.44 V at tt) resets the count, so valid falls and data returns high.

What data means: each falling edge of data marks the start of a PIE low; a decoder in the tag's
logic times the symbols between falling edges by the standard's rules (delimiter, data-0, RTcal
and TRcal, data-0 and data-1 split at RTcal/2), as muster_edge/measure.py does in the benches.
With the reader's edges at 0.5 us 10-90%, the widths of data's lows and highs are within 0.30 us
of the sent ones at every corner from 0.4 to 0.8 V peak (pulse_width), within 0.14 us at 400 mV,
and within 0.14 us at 250 mV (every corner) and 200 mV (tt). With the air interface's slowest
edges (0.33 Tari) the decoded lows come out too long and fail the 0.4 us pulse-width limit at tt,
400 mV peak. data drives a flip-flop's D pin (the
benches load it with a sky130_fd_sc_hd__dfxtp_1 clocked by clk); sample it with clk or with the
tag's own faster clock. At tt the macro draws 3.0 uA while it counts with the carrier off and
2.5 uA after valid with 5.5 us of 400 mV carrier in the window (active_current); with the carrier
flat at 0.8 V peak throughout, 3.0 uA while it counts and 2.5 uA after valid
(active_counting_carrier, active_after_valid_carrier). The detector's clamp takes x's DC current
from VSS, so the carrier, not the supply, pays for it.

## Commands

```
make frame    # the main job: build, then decode the standard frame at typical (400 mV and 0.8 V
              # peak) on transistors, print the decoded symbols and widths and what the slicer sees
              # at each edge, plot build/frame/frame_tt_AMP.png
make check    # everything CI runs: build, the measurement's tests, then signoff run on each
              # configuration in signoff/ (.ci/run prints signoff/pending, calls it, and prints
              # how long each part took)
```

Both build what they need first (`make`): the leaf netlists from xschem, the core's layout from its
Magic script and its extracted netlist (capacitance only, the fingers merged back into the
schematic's devices by `layout/merge_fingers.py`), the sequencer's vvp (Icarus) and its Yosys gate
netlist on sky130_fd_sc_hd as SPICE, the PIE records, and a Python venv (spicelib, numpy,
matplotlib, pytest) in `build/venv`.

The project needs these tools on the machine: **`signoff`** (the project's sign-off; read
`signoff help`), ngspice 45 with XSPICE d_cosim and OSDI, OpenVAF, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA and OpenROAD-flow-scripts in
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3.11. `signoff run`
ends with one line; only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`, printed by CI): the design is
not signed off.

Other targets: `make envdet` (the detector's table below), `make frame_250` and `make frame_200`
(outside CI: the frame at 250 mV peak at the three corners and at 200 mV at tt, printed as `make
frame` prints its runs; `FRAME_FLAGS=--schematic` runs the core from its schematic), `make release_in_low` (review R6),
`make crossings` (outside CI: doc/crossings.rst), `make model_streams` (symbol error against
amplitude on the model, outside CI: doc/datasheet.rst), `make datasheet` (the datasheet's plots and
tables from the last `make check`, the model_full runs and the streams), `make layout`, `make pex`,
`make plot`.

## The envelope detector

env (the mean over whole carrier cycles) against the carrier's peak at rf, the 80% steps, x's
trough and the clamp's current at 0.8 V, with me_ref's real bias (the drawn core, extracted) and the
comparator's inputs as env's and avg's load. `make envdet` (`signoff sim signoff/muster_edge.toml
envdet --corner tt,ss_cold,ff_hot`, benches/envdet.sp at reltol 1e-5; printed, not judged), one run
of the committed circuit (`--out build/sim_envdet`). The bare diode of the first circuit (a 15.3 mV
step at tt, 0.83 mV at ss_cold) stays in `doc/failures.rst`.

| figure | tt | ss_cold | ff_hot | plan's target |
|---|---|---|---|---|
| detector bias ibias_ua, uA | 0.862 | 0.670 | 1.129 | at most 1.3 at tt |
| env idle (carrier off), mV | 34.0 | 28.2 | 40.5 | |
| env at 0.1 / 0.2 / 0.3 V peak, mV | 46.4 / 70.1 / 96.5 | 42.3 / 67.1 / 93.3 | 51.5 / 74.1 / 100.1 | |
| env at 0.4 V peak, mV | 122.4 | 116.2 | 127.6 | |
| **env step, 400 mV, 80%**, mV | **79.3** | **77.2** | **79.3** | at least 60 |
| env at 0.8 V peak (env_max_mv), mV | 428.4 | 348.6 | 513.6 | at most 650 |
| env step, 0.8 V, 80%, mV | 366.6 | 289.8 | 447.8 | |
| x's trough at 0.8 V, mV | -490 | -510 | -472 | printed |
| the clamp's current at 0.8 V, from VSS into x, uA | 1.76 | 1.13 | 2.77 | printed; none of it from the supply |
| junction current into x at 0.8 V, nA | 1.64 | 0.05 | 47.3 | |
| the detector's supply current at 0.8 V peak, uA | 1.14 | 0.88 | 1.50 | its bias alone (1.15 / 0.89 / 1.51 with the carrier off) |
| env time constant (decay), ns | 73.2 | 98.4 | 45.3 | near 76 |
| avg time constant, ns | 850 | 1012 | 722 | 920 +-25% |
| ripple on avg at 0.8 V, mV | 0.98 | 0.51 | 1.73 | at most 1 |
| bg after pd falls, us | 0.79 | 1.67 | 0.59 | at most 2 at ss_cold |
| the detector's supply in power-down, carrier off, nA | 0.27 | 0.26 | 0.28 | |

Less than 20% to spare, or missed: the ripple on avg at ff_hot (1.73 mV against the plan's 1 mV
budget, not a limit of the specification; 0.98 at tt): env's carrier ripple reaches avg through the
comparator's input-pair capacitance and common tail. The env time constant spreads 45 to 98 ns
over the corners (R1 res_high_po and the diode's own resistance at the crest). At the 14 crossings
(`signoff sim crossings/macro.toml envdet --corner` each of them, `--out build/crossings/envdet_vss`,
the committed circuit, extracted core; doc/crossings.rst holds an earlier run, made before the
clamp's far side moved from VDD to VSS) the step is 73.6 to 81.1 mV (smallest at fs, -20 C, 1.6 V),
env at 0.8 V at most 542 mV (ff, passives high), x's trough -461 to -520 mV, the clamp's current
1.13 to 2.65 uA with at most 74 nA through the junctions (fs, 85 C), the bias 0.68 to 1.05 uA, the
ripple on avg 0.59 to 1.49 mV (over the plan's 1 mV budget at 8 of them) and bg 0.38 to 2.12 us
after pd: over the plan's 2 us (set at ss_cold) at sf, 1.6 V (2.08 at -20 C, 2.12 at 85 C) and ss
with passives low (2.05).

## Below 400 mV: the 250 mV and 200 mV frames

The specification's stretch row asks for zero errors at 250 mV peak (decode_250mv, judged in CI at
the three corners); `make frame_250` runs that frame at the three corners and `make frame_200` the
same frame at 200 mV at tt (outside CI; about 10 minutes a run on this machine, six runs at once).
Besides the post's figures they print what the slicer sees at each edge of the record (`python3 -m
muster_edge.swing RUN`, on one-cycle means of env and avg): env - avg's extreme on the edge's side,
how long it stays past +-16 mV (the trip points near tt) and env's step. The weakest edge is the
rise after a 2 us low, where avg has not come down yet.

| corner, peak | symbol errors | pulse width error, us | decoded lows, us | delimiter's fall, mV | weakest rise, mV | rise past 16 mV, us | env step, mV |
|---|---|---|---|---|---|---|---|
| tt, 250 mV | **0** | 0.1306 | 2.117 to 2.131 | -29.56 | +31.18 | 0.674 | 48.83 |
| ss_cold, 250 mV | **0** | 0.1199 | 2.100 to 2.120 | -34.00 | +35.35 | 0.799 | 51.61 |
| ff_hot, 250 mV | **0** | 0.1340 | 2.124 to 2.132 | -25.00 | +26.75 | 0.507 | 45.57 |
| tt, 200 mV | **0** | 0.1398 | 2.119 to 2.138 | -22.33 | +23.22 | 0.378 | 36.19 |

Runs: the 250 mV rows are the CI run named under Results (commit 4ca2db6, its decode_250mv frames;
`python3 -m muster_edge.post frame RUN` and `python3 -m muster_edge.swing RUN` on its run folders,
as `make frame_250` prints them); the 200 mV row is `make frame_200` on commit 8f4a3c7 (`signoff sim
signoff/muster_edge.toml frame --corner tt --at amp=0.2 -j 1 --out build/frame_200`, the core
extracted, the other blocks schematic), before the detector's clamp moved its far side from VDD to
VSS, and not run since; at 250 mV that change moved no figure by more than 0.2 ns or 0.01 mV. Valid rose at 18.566,
19.366 and 18.565 us at 250 mV (tt, ss_cold, ff_hot) and 18.566 us at 200 mV. Every 2 us low comes
out 0.10 to 0.14 us long: the comparator decides a fall and a rise alike late, and the rise is the
weaker edge. The rise after a 2 us low stays past 16 mV for only 0.38 us at 200 mV, tt, and 0.51 us
at 250 mV, ff_hot, against the comparator's 0.38 to 0.44 us at 10 mV of overdrive (Results): these
are the frames with the least to spare. With the comparator of befc4a0 (1.52 us at 10 mV) the same
frames gave 7, 6 and 7 errors at 250 mV and 7 at 200 mV (doc/failures.rst, with a detector of more
gain tried and not committed).

## The model

`model/muster_edge.va` (OpenVAF, compiled by `make`) works on the carrier's envelope: the
detector's static curve with its droop (a slow amplitude A_s through tau_b; a share s_fast of an
amplitude change reaches env at once), attack and decay; the low-pass with the share k_ft of env's
fast moves that reaches avg through the comparator's input pair; the comparator as an input pole
tau_1 and a continuous bistable state `tau_c dx/dt = tanh(g (vf - vos + vh/2 x)) - x`, without
events; an inverter-like output and the glue's data and valid as continuous functions. The bench
`model` (`model/bench.py`) takes every parameter from block runs at the same corner (transistors,
the core extracted), writes them for that run only, then runs the model and the macro on one short
record and the model alone on a full frame with TRcal and 16 symbols, the comparator's noise
injected as a seeded trrandom source. The macro's sequencer is replaced there by a stand-in that
raises arm at 6 us and the release 6.4 us later, as me_seq does from count 24 to count 40. Figures
from the CI run named under Results (commit 4ca2db6):

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| model_agreement: pw_diff_us (limit 0.1) | 0.0461 | **0.0633** | 0.0324 | model against transistors |
| widths of low, high, low: transistors / model, us | 2.120 / 2.075, 4.135 / 4.181, 2.114 / 2.068 | 2.104 / 2.040, 4.154 / 4.217, 2.095 / 2.031 | 2.129 / 2.099, 4.124 / 4.156, 2.126 / 2.093 | |
| model_frame: frame_errors (limit 0) | 0 | 0 | 0 | model, noise on |
| the model frame's largest width error, us | 0.083 | 0.054 | 0.110 | model |
| noise_uv, input-referred, 1 kHz to the detector's band | 443 | 444 | 493 | estimate from .noise |
| CPU a symbol: transistors / model, s | 61.0 / 0.0114 | 63.5 / 0.0125 | 58.0 / 0.0080 | one run each |
| speedup_per_symbol | 5343 | 5095 | 7222 | |
| s_fast, tau_b (ns), tau_att (ns), tau_dec (ns) | 0.90, 63, 79, 90 | 1.00, 77, 79, 146 | 0.65, 63, 50, 56 | fitted to the detector's run |
| tau_lpf (ns), k_ft | 944, 0.11 | 1084, 0.07 | 850, 0.18 | fitted to avg against env |
| V+ / V- (mV), g (1/V), tau_c / tau_1 (ns) | 16.18 / -16.23, 129, 323 / 27 | 16.69 / -16.66, 125, 323 / 33 | 16.05 / -16.05, 103, 323 / 10 | comparator runs |

The model's lows are 0.03 to 0.06 us shorter than the transistors' at every corner. The
comparator's step delays alone set g, tau_c and tau_1 only loosely (doc/failures.rst); with the
redrawn comparator the fit lands on the same tau_c grid point at the three corners. The noise
estimate is more than twice that of the comparator before (184 to 251 uV), with the same noise
deck; it is not traced to a device. The speedup is the ratio of the CPU time for each microsecond
of record, the transistors' short record against the model's frame, in the same run; it holds the
same for each symbol. Symbol error against amplitude on long streams of the model is in
doc/datasheet.rst (`make model_streams`).

## The sequencer

`rtl/me_seq.sv` has a self-checking Icarus bench (`tb/me_seq_tb.sv`; every clock edge against the
rule, arm at edge 26 and the release at edge 43 after a reset ends, the release with cmp low at the
terminal count (review R6), resets by pd and by bias-good at every count, the clock stopped after
the release) and a reset test (`tb/me_seq_reset_tb.sv`: inputs through X, then fails on any unknown
output after the first reset). `flow/run.sh` takes it through the kit's stock OpenROAD flow
(sky130hd, a 50 um square die, one thread) and times the routed netlist with OpenSTA at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% derate, the flow's own SPEF
extraction at both. The setup slacks are those of the 10 ns bound on the asynchronous inputs
(cmp, pd, bg); register to register they are 396.5 ns (slow) and 399.0 ns (fast).

## The core's layout

![me_core layout](doc/me_core_layout.png)

me_comp and me_ref as one cell (`make plot`: `$PYTHON_EXE layout/plot.py build/layout/me_core.gds
doc/me_core_layout.png`). The comparator (left part), from the bottom: the swing clamp MX1, MX2 on
the axis, the preset switches MS1, MS2 and the second stage's inputs M7, M8 beside them (mirror
images), then right of M8 the whole output path: MS3, the second stage's mirror M9, M10 and the
buffer's pull-up side MU3, MU1 in an n-well island of their own (with its own tap), the buffer's
pull-down side MU2, MU4 and the clamp bias's preset switch MS4, all on short lines of row CA, the
output path's gate lines under its shallow devices only; the loads, one row of equal W=4 L=0.5
fingers (6 diode and 18 cross-coupled a side), the x2 side the mirror image of the x1 side, each side's diodes among its
cross-coupled fingers, moved from an even spread until each mirror (MD1 with MG1, ME1 with MF1) has
one centroid, with the clamp bias's MV1 and MV2 beyond its right end; the input pair as a
common-centroid quad (units of two W=6 fingers, AB over BA, a dummy at each row end), so x1's,
x2's, inp's and inn's lines in it run from the axis to one unit only; the tail; the clamp bias's
four series units MQ1..MQ4 over the tail, on its gate line. The reference beside it (mirrors and
start-up, right), its resistor units (far right, serpentine), the supply-good stack across the top.
Every y and x of the comparator's rows, lines and vertical lines follows from the sizes at the top
of `layout/me_core.tcl`, so a size needs no other edit. In the pair's rows tail's line runs
between x1's and x2's, in the loads' row vm's two lines (run on over the whole row), and in row CA
the island's VDD line, so that x1 and x2 meet the same wires.

`signoff run signoff/me_core.toml` on this script with the comparator's schematic of commit
511a5f9 (extracted core; the CI run named under Results gave the same figures): SIGNOFF PASS: DRC no violation (KLayout's deck and Magic's full rules),
LVS 78 devices and 9 ports matched, `core_hysteresis` 32.00 to 34.44 mV over the three corners and
three common modes (tt 32.30 to 33.75, ss_cold 33.29 to 34.44, ff_hot 32.00 to 33.44; limit 20 to
50 mV), 7732.6 um2 (8756.7 before), 927.9 fF of wiring extracted (1016.1 before), the planted
layout fault (a dummy of the input pair on inp) caught by LVS. Wiring capacitance on each net (the
sum of the extracted capacitors on it in build/layout/me_core.pex.spice, same run): out2 7.1 fF and
o1 7.3 fF (28.3 and 14.2 fF in the previous drawing, whose out2 ran the comparator's whole height
to the mirror and buffer over the tail); x1 50.8 fF and x2 54.0 fF, of which 13.1 fF from x1 to x2
(42.6, 42.9 and 10.4 fF before: the loads' row is 1.5 times as long, the pair's rows shorter); inp
23.0 fF and inn 23.0 fF (44.1 and 45.4 fF before). The planted circuit fault
(tests/faults/comp_cross_equal_diode.patch: MF1 and MG1 at the diodes' size in both views, alpha =
1) took the comparator's hysteresis to 1.88 to 4.00 mV on the comp bench at the three corners (a
scratch copy of the project with the patch applied, `make netlist layout pex`, then `signoff sim
signoff/muster_edge.toml comp --corner tt,ss_cold,ff_hot --samples 0`).

## CPU time

Wall time of each bench run (`.ci/signoff.sh` prints them with `muster_edge/times.py`; signoff runs
8 at once on this machine's 8 cores), from three CI runs on this machine, each on a fresh clone:
b4ccd28 (the comparator of befc4a0; another clone's `make frame`, two more
frame runs, beside it for its first 105 minutes; whole CI 7284 s), 503003c (the redrawn
comparator, alone on the machine; whole CI 2140 s, of which `signoff run
signoff/muster_edge.toml` 2107 s: its rows 1704 s, its planted faults 402 s) and 236a698 (the
circuits of 4ca2db6 with power_rf, an empty HOME, alone on the machine; whole CI 5861 s, of which `signoff run
signoff/muster_edge.toml` 5818 s: its rows 5288 s, its planted faults 530 s). The run named under
Results (4ca2db6, whole CI 6619 s) had another copy of itself beside it for its first 42 minutes,
so its times are not in the table. signoff starts power_rf's two runs after every other bench's
(its rows come last), and they end the run; in 236a698's run most other kinds of run also took
longer than in 503003c's (the frames 9 to 26% longer), which the table shows and which was not
traced further. The comparator's
change did not lengthen the frames: the landing CI of 8f4a3c7 (the same circuits, on the CI
machine; it failed on two rows since mended, doc/failures.rst) took 573 s for the 400 mV frame at
tt and 1161 s for the 0.8 V one, 1941 s in all, against 4794 s for the last landing CI with the
comparator of befc4a0.

| bench | budget a run | b4ccd28, loaded | 503003c, alone | 236a698, alone |
|---|---|---|---|---|
| frame 400 mV / 0.8 V / 250 mV at tt | 15 min | 53.2 / 96.0 / 46.2 min | 10.4 / 21.3 / 9.7 min | 12.3 / 23.9 / 12.2 min |
| frame at ss_cold | 15 min | 38.9 / 93.6 / 42.4 min | 9.9 / 21.2 / 9.8 min | 12.3 / 24.3 / 12.0 min |
| frame at ff_hot | 15 min | 46.4 / 86.4 / 42.4 min | 10.3 / 21.1 / 10.5 min | 12.1 / 23.0 / 11.7 min |
| wake 400 mV / 0.8 V / carrier off | 5 min | 10.2 to 11.0 / 18.6 to 20.3 / 0.6 to 0.7 min | 2.8 to 3.0 / 5.9 to 6.0 / 0.2 min | 3.3 to 3.6 / 6.0 to 6.4 / 0.2 min |
| power | 8 min | 23.9 / 24.6 min (tt / ff_hot) | 6.0 / 6.1 min | 10.8 / 9.9 min |
| power_rf (since 4ca2db6) | 8 min (power's) | - | - | 57.2 / 57.1 min (0.4 / 0.8 V peak, tt) |
| ramp (tt / ss_cold / ff_hot) | 5 min | 18.9 / 22.4 / 17.0 min | 4.5 / 5.8 / 4.6 min | 7.2 / 9.9 / 6.8 min |
| comp (31 runs each with mismatch; the decision steps since 8f4a3c7) | 20 s | 10.4 to 30.5 s | 12.2 to 18.7 s | 12.2 to 18.9 s |
| startup, refloop, core | 1 min, 10 s, - | under 9 s | under 3.2 s | under 4.3 s |
| model (block runs, the macro's short record, the model) | 8 min | 9.5 to 9.9 min | 3.3 to 3.5 min | 4.1 to 4.5 min |
| seq_tb | 30 s | 5.4 s | 1.4 s | 2.7 s |
| seq_flow | 4 min | 3.5 min | 1.1 min | 1.3 min |

Alone on the machine the whole CI took 36 minutes for 503003c, under the plan's 45, and 98 minutes
(5861 s) for 236a698, over them: power_rf's two runs, started last, take 57 minutes each. In
236a698's run these kinds of run are over their budgets: the frame at 0.8 V (23.0 to 24.3
minutes against 15), the wake at 0.8 V (6.0 to 6.4 against 5), power (9.9 and 10.8 against 8),
power_rf (57.1 and 57.2 against power's 8) and the ramp (6.8 to 9.9 against 5): signoff/pending,
row cpu_budgets, with three recorded attempts in doc/failures.rst. The 0.8 V runs carry twice the
steps of a 400 mV run (T/12 against T/6).

## Where things are

| path | what |
|---|---|
| `xschem/me_*.sch` | leaf cells, hand-written xschem schematics with each size's reason beside the device |
| `spice/muster_edge.spice` | the macro (hand-written), ports VDD VSS rf pd clk data valid |
| `spice/me_core.spice` | the drawn core's schematic netlist (me_comp and me_ref), for LVS and the core bench |
| `spice/me_seq_cosim.spice` | the sequencer's RTL through d_cosim (Icarus), with bridges and a kit buffer |
| `layout/me_core.tcl`, `layout/merge_fingers.py`, `layout/plot.py` | the core's Magic script; the merge of the extracted fingers; the PNG |
| `rtl/me_seq.sv`, `rtl/gates_to_spice.py` | the sequencer, and the generator of its gate netlist in the kit's port order |
| `tb/me_seq_tb.sv`, `tb/me_seq_reset_tb.sv`, `tb/seq_tb.sh` | the sequencer's self-checking Icarus bench, its reset test, and the command bench seq_tb |
| `flow/run.sh`, `flow/config.mk`, `flow/me_seq.sdc` | the sequencer through the kit's stock OpenROAD flow (sky130hd), timed at the slow and fast libraries with a 5% derate (bench seq_flow) |
| `model/muster_edge.va`, `model/bench.py`, `model/stream.py` | the Verilog-A model (OpenVAF); its bench (parameters from block runs, the model against the macro, the full frame); long PIE streams on the model |
| `doc/datasheet.rst`, `doc/plots.py` | the datasheet, and the generator of its plots and tables (ds_*.png, datasheet_*.rst) |
| `benches/` | ngspice decks (frame, comp, core, wake, power, startup, ramp, envdet, release) and the refloop command |
| `muster_edge/` | the measurement: PIE records, raw files, edges, widths, decoding, trip points, currents, posts, plots, the crossings' table, env - avg at each edge of a frame (`swing.py`) |
| `tests/` | the measurement's and the model bench's tests; `tests/cases/` synthetic records and their generator; `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the locked limits' copies, the pending list |
| `crossings/` | the corners beyond the three that the specification's ranges allow (for `make crossings`) |
| `doc/design_review.rst`, `doc/failures.rst`, `doc/crossings.rst` | the review table; the design failures met, with cause and fix; the crossings' figures |

The design rests on two papers, cited, not copied: "On Off Keying Modulation/Demodulation and its
Applications" (a master's thesis, section 3.3.1, Demodulator: the diode-connected NMOS envelope
detector with a 76 ns RC, the low-pass average, the cross-coupled hysteretic comparator and the
output preset to logic 1 until the supply is good) and "Design of an ASK Demodulator and a Bandgap
Reference for a Passive RFID Tag for 13,56MHz" (section 3.4, ASK Demodulator: envelope, average
and hysteresis comparator).
