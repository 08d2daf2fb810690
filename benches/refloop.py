"""refloop: loop gain of me_ref's beta-multiplier loop at its operating point, in the drawn core.

me_ref is drawn inside me_core (with the comparator), so the script works on the cell me_core of
$SIGNOFF_NETLIST: its extracted netlist, or its schematic with --schematic. The loop (M3 -> M1 ->
M2 -> M4 -> vbias -> M3) is broken at a gate: M3's gate, a high-impedance node. The script copies
the subcircuit me_core twice:
  me_core_unbroken  as it is, with M3's source brought out to a port (brk_src) for a 0 V meter;
  me_core_broken    the same, and M3's gate cut from vbias and brought out to brk_inj, with vbias
                    brought out as brk_ret (the loop's return side).
The deck closes the broken loop for DC with a 1e12 H inductor from brk_ret to brk_inj and drives
brk_inj through a 1 F capacitor from a 1 V AC source (an L-C break; at a gate, which takes no
current, the voltage ratio is the whole loop gain at low frequency). It runs .op and .ac at 1 Hz,
and prints:
  branch_na, branch_unbroken_na  M3's current, broken and unbroken (they must agree within 1%),
  loop_gain_db                   20 log10 |v(brk_ret) / v(brk_inj)| at 1 Hz, only when branch_na
                                 lies in the design window 100 to 250 nA,
  loop_phase_deg                 its phase (near 0: the loop's feedback is positive).
vbias carries, besides the comparator's tail inside the core, the detector's one-unit tap (a unit
PMOS, drain held at 0.6 V) and the macro's wire estimate (8 fF); the comparator's inputs sit at
0.1 V, its preset and pd are low. M3 is found by its connections, not its name: the PMOS whose gate
is the port vbias and whose drain is an NMOS diode's drain (M1), where that diode's node also gates
an NMOS whose drain (or, as extracted, source) is vbias (M2, which closes the loop). The
comparator's tail, also gated by vbias, drives no diode; its clamp bias (a PMOS chain gated by
vbias into the NMOS diode MV1) drives a diode whose node gates no NMOS on vbias. Standard library only; exits non-zero on any failure.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

WINDOW_NA = (100.0, 250.0)
AGREE = 0.01


def fail(message):
    print(f"refloop: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuit(text, name):
    """The cards of .subckt NAME, continuation lines joined, comments dropped."""
    lines, inside = [], False
    for raw in re.sub(r"\n\+", " ", text).split("\n"):
        words = raw.split()
        if not words or raw.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(raw.strip())
            if words[0].lower() == ".ends":
                return lines
    fail(f"no .subckt {name} in {os.environ.get('SIGNOFF_NETLIST')}")


def find_m3(cards, vbias):
    """Index of the PMOS with gate vbias whose drain is the drain and gate of an NMOS."""
    mos = []
    for k, card in enumerate(cards):
        words = card.split()
        if words[0][0] in "xXmM" and len(words) > 5:
            model = words[5].lower()
            if "fet" in model:
                mos.append((k, words[1:5], model))
    diodes = {d for _, (d, g, s, b), model in mos if "nfet" in model and d == g}
    # an extracted netlist may list a symmetric device's drain and source either way round
    closing = {g for _, (d, g, s, b), model in mos if "nfet" in model and vbias in (d, s)}
    found = [k for k, (d, g, s, b), model in mos
             if "pfet" in model and g == vbias and d in diodes and d in closing and d != vbias]
    if len(found) != 1:
        fail(f"expected one PMOS from vbias into an NMOS diode (M3), found {len(found)}")
    return found[0]


PORTS = "VDD VSS inp inn pd preset out vbias bg".split()


def copies(cards):
    head = cards[0].split()
    ports = head[2:]
    if [p.lower() for p in ports] != [p.lower() for p in PORTS]:
        fail(f"me_core has ports {ports}, not {PORTS}")
    vbias = ports[PORTS.index("vbias")]
    k = find_m3(cards, vbias)
    words = cards[k].split()
    d, g, s, b = words[1:5]
    body = cards[1:-1]
    unbroken = [f".subckt me_core_unbroken {' '.join(ports)} brk_src"]
    broken = [f".subckt me_core_broken {' '.join(ports)} brk_src brk_ret brk_inj"]
    for j, card in enumerate(body, start=1):
        if j == k:
            rest = " ".join(words[5:])
            unbroken.append(f"{words[0]} {d} {g} brk_src {b} {rest}")
            broken.append(f"{words[0]} {d} brk_inj brk_src {b} {rest}")
        else:
            unbroken.append(card)
            broken.append(card)
    broken.append(f"vbrk_ret {vbias} brk_ret 0")
    unbroken.append(".ends me_core_unbroken")
    broken.append(".ends me_core_broken")
    return "\n".join(unbroken + [""] + broken) + "\n"


DECK = """refloop: me_ref loop gain in me_core, L-C break at M3's gate
.include "{header}"
.include "{netlist}"
.include "{copies}"
vsup vdd 0 {{vdd}}
vpd pd 0 0
vpre pre 0 0
vin in 0 0.1
* unbroken copy, M3's current through vmu
xu vdd 0 in in pd pre outu vbu bgu brk_srcu me_core_unbroken
vmu vdd brk_srcu 0
xlu dlu vbu vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vlu dlu 0 0.6
clu vbu 0 8f
* broken copy, M3's current through vmb; L closes the loop for DC, C injects
xb vdd 0 in in pd pre outb vbb bgb brk_srcb ret inj me_core_broken
vmb vdd brk_srcb 0
xlb dlb vbb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vlb dlb 0 0.6
clb vbb 0 8f
lbrk ret inj 1e12
cbrk inj src 1
vac src 0 dc 0 ac 1
* a guess of the running state; a dead reference shows up as a branch current outside the window
.nodeset v(vbu)={{vdd-1.1}} v(vbb)={{vdd-1.1}} v(ret)={{vdd-1.1}} v(inj)={{vdd-1.1}}
.control
set num_threads=1
op
let branch_na = i(vmb) * 1e9
let branch_unbroken_na = i(vmu) * 1e9
print branch_na branch_unbroken_na
ac lin 1 1 1
let t = v(ret) / v(inj)
let gain_db = db(t)
let phase_deg = ph(t) * 180 / pi
print gain_db phase_deg
.endc
.end
"""


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set"))
    header = os.environ.get("SIGNOFF_HEADER") or fail("SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST") or fail("SIGNOFF_NETLIST is not set")
    work.mkdir(parents=True, exist_ok=True)
    cards = subcircuit(Path(netlist).read_text(), "me_core")
    (work / "refloop_cells.spice").write_text(copies(cards))
    deck = work / "refloop.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                copies=(work / "refloop_cells.spice").resolve()))
    done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=work, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    (work / "refloop.log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|error:|aborted|timestep too small|singular", line)]
    if done.returncode != 0 or errors:
        fail(f"ngspice failed (exit {done.returncode}): {errors[:2]}; see {work / 'refloop.log'}")
    values = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    need = ("branch_na", "branch_unbroken_na", "gain_db", "phase_deg")
    if any(name not in values for name in need):
        fail(f"missing values in the log: {[n for n in need if n not in values]}")
    branch, unbroken = abs(values["branch_na"]), abs(values["branch_unbroken_na"])
    print(f"branch_na = {branch:.3f}")
    print(f"branch_unbroken_na = {unbroken:.3f}")
    if not unbroken > 0 or abs(branch - unbroken) > AGREE * unbroken:
        fail(f"the break moved the operating point: {branch:.3f} nA against {unbroken:.3f} nA")
    if not WINDOW_NA[0] <= branch <= WINDOW_NA[1]:
        fail(f"branch current {branch:.3f} nA lies outside {WINDOW_NA[0]:g} to {WINDOW_NA[1]:g} nA: "
             "the reference is not at its operating point, no loop gain")
    if not math.isfinite(values["gain_db"]):
        fail("loop gain is not a number")
    print(f"loop_gain_db = {values['gain_db']:.3f}")
    print(f"loop_phase_deg = {values['phase_deg']:.2f}")


if __name__ == "__main__":
    main()
