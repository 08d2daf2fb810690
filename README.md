# muster-edge

muster-edge is the downlink demodulator hard macro of a batteryless UHF RFID sensor tag on
SKY130: the reader's PIE-coded carrier (amplitude-keyed at 80 to 100% depth, 0.4 to 0.8 V peak at
the rectifier node) in, a clean data bit out, with a power-down pin, a defined wake-up and an
output that holds high until valid. A threshold-tracking envelope detector (the carrier coupled
onto a diode held near its threshold by a replica) gives the envelope, which a hysteretic
comparator slices against its own delayed average, so it needs no fixed threshold; a
beta-multiplier reference with start-up and a supply-good flag biases it, an always-on glue
clamps the output, and a SystemVerilog sequencer lets the comparator's latch run at count 24 and
releases the output at the first comparator-high clock after count 40.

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
       VSS  | clamp Mc; R1||C1, 76 ns |                                  | x-coupled| preset +----------+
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

@RESULTS@

## Commands

```
make frame    # the main job: build, then decode the standard frame at typical (400 mV and 0.8 V
              # peak) on transistors, print the decoded symbols and widths, plot build/frame/frame_AMP.png
make check    # everything CI runs: build, the measurement's tests, then signoff run on each
              # configuration in signoff/ (.ci/run calls it, and prints how long each part took)
```

Both build what they need first (`make`): the leaf netlists from xschem, the core's layout from its
Magic script and its extracted netlist (capacitance only, the fingers merged back into the
schematic's devices by `layout/merge_fingers.py`), the sequencer's vvp (Icarus) and its Yosys gate
netlist on sky130_fd_sc_hd as SPICE, the PIE records, and a Python venv (spicelib, numpy,
matplotlib, pytest) in `build/venv`.

The project needs these tools on the machine: **`signoff`** (the project's sign-off; read
`signoff help`), ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys with read_slang, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3.11. `signoff run`
ends with one line; only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`, printed by CI): the design is
not signed off.

Other targets: `make envdet` (the detector's table below), `make release_in_low` (review R6),
`make crossings` (outside CI: doc/crossings.rst), `make layout`, `make pex`, `make plot`.

## The envelope detector

@DETECTOR@

## The core's layout

![me_core layout](doc/me_core_layout.png)

me_comp and me_ref as one cell (`make plot`: `$PYTHON_EXE layout/plot.py build/layout/me_core.gds
doc/me_core_layout.png`): the comparator's input pair in common centroid with dummies (middle
rows), its cross-coupled and diode loads interdigitated (the row under them), the reference's
mirrors and start-up beside it (right), its resistor units (far right, serpentine). Drawn with
the kit's device generators; `signoff run signoff/me_core.toml`: @CORE@

## CPU time

@CPU@

## Where things are

| path | what |
|---|---|
| `xschem/me_*.sch` | leaf cells, hand-written xschem schematics with each size's reason beside the device |
| `spice/muster_edge.spice` | the macro (hand-written), ports VDD VSS rf pd clk data valid |
| `spice/me_core.spice` | the drawn core's schematic netlist (me_comp and me_ref), for LVS and the core bench |
| `spice/me_seq_cosim.spice` | the sequencer's RTL through d_cosim (Icarus), with bridges and a kit buffer |
| `layout/me_core.tcl`, `layout/merge_fingers.py`, `layout/plot.py` | the core's Magic script; the merge of the extracted fingers; the PNG |
| `rtl/me_seq.sv`, `rtl/gates_to_spice.py` | the sequencer, and the generator of its gate netlist in the kit's port order |
| `benches/` | ngspice decks (frame, comp, core, wake, power, startup, ramp, envdet, release) and the refloop command |
| `muster_edge/` | the measurement: PIE records, raw files, edges, widths, decoding, trip points, currents, posts, plots, the crossings' table |
| `tests/` | the measurement's tests; `tests/cases/` synthetic records and their generator; `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the locked limits' copies, the pending list |
| `crossings/` | the corners beyond the three that the specification's ranges allow (for `make crossings`) |
| `doc/design_review.rst`, `doc/failures.rst`, `doc/crossings.rst` | the review table; the design failures met, with cause and fix; the crossings' figures |

Not built yet (each stands in `signoff/pending`): the Verilog-A model, the sequencer's
self-checking bench and OpenROAD flow, the two planted faults that need them, the datasheet.

The design rests on two papers, cited, not copied: "On Off Keying Modulation/Demodulation and its
Applications" (a master's thesis, section 3.3.1, Demodulator: the diode-connected NMOS envelope
detector with a 76 ns RC, the low-pass average, the cross-coupled hysteretic comparator and the
output preset to logic 1 until the supply is good) and "Design of an ASK Demodulator and a Bandgap
Reference for a Passive RFID Tag for 13,56MHz" (section 3.4, ASK Demodulator: envelope, average
and hysteresis comparator).
