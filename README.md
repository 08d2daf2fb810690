# muster-edge

muster-edge is the downlink demodulator hard macro of a batteryless UHF RFID sensor tag on
SKY130: the reader's PIE-coded carrier (amplitude-keyed at 80 to 100% depth, 0.4 to 0.8 V peak at
the rectifier node) in, a clean data bit out, with a power-down pin, a defined wake-up and an
output that holds high until valid. The envelope detector's output is sliced against its own
delayed average by a hysteretic comparator, so it needs no fixed threshold; a beta-multiplier
reference with start-up and a bias-good flag biases it, an always-on glue clamps the output, and
a SystemVerilog sequencer releases it 40 clock cycles after bias-good.

This is the first cut: every analog block is transistors (xschem schematics), the macro is
hand-written SPICE, every bench of the specification runs at every corner it names. No block is
drawn yet, so every figure below comes from the **schematic**.

## Block diagram

```
            +-----------+ env        +---------+ avg
 rf -Rs-+-->| me_envdet |---+------->| me_lpf  |-------> inn +---------+ cmp  +----------+
        |   | M1 lvt    |   |        | R2, C2  |             | me_comp |----->| me_clamp |--> data
      C_rf  | R1 || C1  |   |        | 0.92 us |             | PMOS in |      | always-on|--> valid
        |   | 76 ns     |   +----------------------------> inp| x-coupled|<-----| glue     |
       VSS  +-----------+                                    | load,inv| preset +--------+
                                                             +---------+       ^  ^  ^    | gclk =
 pd ------+-------------------------------------------------------------------+  |  |    | clk.!pd.bg
          v                                                       | vbias        |  |    v
      +----------------------------------------------+            |           bg |  | +--------------+
      | me_ref: beta multiplier (K = 8), start-up,   |--vbias-----+              |  +-| me_seq (SV)  |
      | bias-good = current good AND supply good     |--bg-----------------------+--->| sync, count  |
      +----------------------------------------------+                          rel <-| 40, release  |
 clk -----------------------------------------------------------> me_clamp            | at cmp high  |
                                                                   cmp ------------->  +--------------+
```

## Results

RESULTS_TABLE

Rows judged by `signoff run signoff/muster_edge.toml` (kind models: the leaves are schematic
until the core is drawn). "pending" rows stand in `signoff/pending` with their reason; the
specification's limits are not eased.

## Commands

```
make frame    # the main job: build, then decode the standard frame at typical (400 mV and 0.8 V
              # peak), print the decoded symbols and widths, plot build/frame/frame_AMP.png
make check    # everything CI runs: build, the measurement's tests, then signoff run on each
              # configuration in signoff/ (.ci/run calls it, and prints how long each part took)
```

Both build what they need first (`make`): the leaf netlists from xschem, the sequencer's vvp
(Icarus) and its Yosys gate netlist on sky130_fd_sc_hd as SPICE, the frame's PIE record, and a
Python venv (spicelib, numpy, matplotlib, pytest) in `build/venv`.

The project needs these tools on the machine: **`signoff`** (the project's sign-off; read
`signoff help`), ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, Yosys with read_slang, the
SKY130 kit under `$PDK_ROOT`, GNU make and Python 3.11. `signoff run` ends with one line; only a
last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list: the design is not signed off.

## The envelope detector (review R1)

env (mean over whole carrier cycles) against the carrier's peak at rf, and the env step of a 400 mV,
80% edge (0.4 to 0.08 V peak), with 250 fF on env and avg for the comparator's inputs. Schematic;
`make envdet` (`signoff sim signoff/muster_edge.toml envdet --corner C`; printed, not judged).

| figure | tt | ss_cold | ff_hot | plan's target |
|---|---|---|---|---|
| env at 0.1 / 0.2 / 0.3 V peak, mV | -0.2 / 0.1 / 2.2 | -0.1 / -0.1 / -0.1 | 0.7 / 7.0 / 28.0 | |
| env at 0.4 V peak, mV | 15.2 | 0.71 | 68.1 | |
| env at 0.6 V peak, mV | 103.4 | 44.4 | 180.9 | |
| env at 0.8 V peak, mV | 233.4 | 164.8 | 312.7 | at most 650 |
| **env step, 400 mV, 80%**, mV | **15.3** | **0.83** | **67.4** | at least 150 |
| env step, 0.8 V, 80%, mV | 232.0 | 163.4 | 308.2 | |
| env time constant, ns | 75.5 | 85.4 | 64.6 | near 76 |
| avg time constant, ns | 921 | 1065 | 782 | 920 +-25% |
| ripple on avg at 0.8 V, mV | 0.014 | 0.017 | 0.009 | at most 1 |

The 150 mV step is out of reach with a diode-connected nfet_01v8_lvt at a 76 ns time constant: at
400 mV peak the device is in weak inversion at the carrier's crest, its body effect costs about a
factor 100 of current per 150 mV of env (tt), and its gate-source capacitance couples a share of the
carrier onto env, so that more width buys nothing (analysis and three attempts in
`doc/failures.rst`). Decoding works from about 0.6 V peak at tt; at 400 mV it works at ff_hot only.

## CPU time

CPU_TABLE

## Where things are

| path | what |
|---|---|
| `xschem/me_*.sch` | leaf cells, hand-written xschem schematics with each size's reason beside the device |
| `spice/muster_edge.spice` | the macro (hand-written), ports VDD VSS rf pd clk data valid |
| `spice/me_seq_cosim.spice` | the sequencer's RTL through d_cosim (Icarus), with bridges and a kit buffer |
| `rtl/me_seq.sv`, `rtl/gates_to_spice.py` | the sequencer, and the generator of its gate netlist in the kit's port order |
| `benches/` | ngspice decks (frame, comp, wake, power, startup, ramp, envdet) and the refloop command |
| `muster_edge/` | the measurement: PIE records, raw files, edges, widths, decoding, trip points, currents, posts, plots |
| `tests/` | the measurement's tests; `tests/cases/` synthetic records and their generator |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `doc/design_review.rst`, `doc/failures.rst` | the review table; the design failures met, with cause and fix |

Not built yet (each stands in `signoff/pending`): the drawn core (me_comp and me_ref in Magic) and
its extracted runs, the Verilog-A model, the sequencer's self-checking bench and OpenROAD flow, the
logic's switched supply (hvt header), the four planted faults, the crossings of the corners, the
datasheet.

The design rests on two papers, cited, not copied: "On Off Keying Modulation/Demodulation and its
Applications" (a master's thesis, section 3.3.1, Demodulator: the diode-connected NMOS envelope
detector with a 76 ns RC, the low-pass average, the cross-coupled hysteretic comparator and the
output preset to logic 1 until the supply is good) and "Design of an ASK Demodulator and a Bandgap
Reference for a Passive RFID Tag for 13,56MHz" (section 3.4, ASK Demodulator: envelope, average
and hysteresis comparator).
