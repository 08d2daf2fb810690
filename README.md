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

ENVDET_TABLE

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
