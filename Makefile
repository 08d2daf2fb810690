# muster-edge: build and check.
#   make          build everything the benches use (netlists, the drawn core, sequencer, stimulus, venv)
#   make frame    the main job: decode the standard frame at typical, print symbols and widths,
#                 plot rf envelope, env, avg and data (build/frame/frame_tt_AMP.png)
#   make frame_250, make frame_200   the same at 250 mV (three corners) and 200 mV (tt), outside CI
#   make test     the measurement's own tests
#   make layout   the drawn core me_core (Magic): build/layout/me_core.gds and .mag
#   make plot     doc/me_core_layout.png from that GDS
#   make check    everything CI runs: build, tests, then `signoff run` on each configuration
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := me_envdet me_lpf me_comp me_ref me_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlist rtl model model_streams datasheet stim venv frame frame_250 frame_200 test check envdet layout pex plot crossings release_in_low clean
all: netlist layout pex rtl model stim venv

netlist: $(NETLISTS) build/xschem/me_core.spice

# xschem needs $HOME/.xschem, and an undo store in memory when several start at once.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'FLOATING\|symbol not found' $@ || { echo "$@: unconnected pin or missing symbol"; rm -f $@; exit 1; }

# The drawn core's schematic: the leaves' xschem netlists, then the hand-written me_core, in one file
# (xschem's own .end lines dropped, so that nothing after them is lost).
build/xschem/me_core.spice: build/xschem/me_comp.spice build/xschem/me_ref.spice spice/me_core.spice
	cat $^ | grep -v '^\.end$$' > $@

# The drawn core: one Magic script with the kit's device generators (log in build/layout/me_core.log).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/me_core.gds
build/layout/me_core.gds: layout/me_core.tcl
	@mkdir -p $(@D)
	rm -f $@ build/layout/me_core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/me_core.log 2>&1
	@grep -q '^SCRIPT DONE' build/layout/me_core.log && test -s $@ || { grep -i error build/layout/me_core.log; echo "layout/me_core.tcl failed: see build/layout/me_core.log"; rm -f $@; exit 1; }

# The drawn core's extracted netlist, as the benches simulate it: Magic's capacitance-only extraction
# (signoff extract, which also matches it against the schematic), with each device's fingers merged
# back into one multi-finger device as the schematic has them (layout/merge_fingers.py).
pex: build/layout/me_core.pex.spice
build/layout/me_core.pex.spice: build/layout/me_core.gds build/xschem/me_core.spice layout/merge_fingers.py
	signoff extract -D pex= signoff/me_core.toml me_core
	python3 layout/merge_fingers.py build/extracted/me_core.spice $@

# The layout's picture for the documentation ($$PYTHON_EXE has the klayout module).
plot: doc/me_core_layout.png
doc/me_core_layout.png: build/layout/me_core.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@

# The sequencer: the RTL for d_cosim, and the Yosys gate netlist on sky130_fd_sc_hd as SPICE.
rtl: build/rtl/me_seq.vvp build/rtl/me_seq_gates.spice
build/rtl/me_seq.vvp: rtl/me_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s me_seq -o $@ $<
build/rtl/me_seq.json: rtl/me_seq.sv
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top me_seq -flatten; \
	  dfflibmap -liberty $(HD_LIB) -dont_use *lpflow*; \
	  abc -liberty $(HD_LIB) -dont_use *lpflow* -dont_use *probe*; opt_clean -purge; \
	  stat -liberty $(HD_LIB); write_json $@"
build/rtl/me_seq_gates.spice: build/rtl/me_seq.json rtl/gates_to_spice.py $(VENV)/.done
	$(PY) rtl/gates_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# The behavioural model: model/muster_edge.va compiled by OpenVAF for ngspice's OSDI.
model: build/model/muster_edge.osdi
build/model/muster_edge.osdi: model/muster_edge.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The frame bench's PIE envelope.
stim: build/stim/frame.inc build/stim/release.inc
build/stim/%.inc: muster_edge/pie.py $(VENV)/.done
	@mkdir -p $(@D)
	$(PY) -m muster_edge.pie $* $@

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

# Frames on transistors: one `signoff sim` call, then for each run the post's figures (symbol_errors,
# pw_error_us, the decoded lows and the misses), what the slicer sees at each edge (env - avg's extreme
# and its time past +-16 mV, env's step: muster_edge/swing.py) and a plot build/frame/frame_CORNER_AMP.png.
# $(call frame_runs,OUT,CORNERS,AMPS,JOBS): CORNERS comma-separated, AMPS space-separated. A post that
# fails (a decoded low still running at the run's end) is reported and the other runs still shown; the
# recipe then fails. FRAME_FLAGS adds options to the call (`make frame_250 FRAME_FLAGS=--schematic`
# simulates the core from its schematic, and the plots say so).
comma := ,
empty :=
space := $(empty) $(empty)
FRAME_FLAGS ?=
FRAME_SOURCE = $(if $(findstring --schematic,$(FRAME_FLAGS)),every block schematic,core extracted$(comma) other blocks schematic)
define frame_runs
	signoff sim signoff/muster_edge.toml frame --corner $(2) --at amp=$(subst $(space),$(comma),$(strip $(3))) -j $(4) $(FRAME_FLAGS) --out $(1)
	@mkdir -p build/frame
	status=0; for c in $(subst $(comma), ,$(2)); do for amp in $(3); do run=$(1)/spec/frame/$${c}_amp_$$amp; \
	  echo "== frame at $$c, $$amp V peak ($(FRAME_SOURCE))"; \
	  $(PY) -m muster_edge.post frame $$run || status=1; \
	  $(PY) -m muster_edge.swing $$run || status=1; \
	  $(PY) -m muster_edge.plot frame $$run build/frame/frame_$${c}_$$amp.png $$amp "$(FRAME_SOURCE)" || status=1; \
	done; done; exit $$status
endef

# The main job: the frame at typical, on transistors, at 400 mV and 0.8 V peak (two runs at once).
frame: all
	$(call frame_runs,build/signoff/muster_edge.sim.frame,tt,0.4 0.8,2)

# Below the specification's 400 mV (outside CI, recorded in the README): the stretch row's 250 mV at
# the three corners (`signoff run` judges decode_250mv; this prints each run's lows, misses and edges),
# and 200 mV at tt. Each run took about 10 minutes on this machine (commit 8f4a3c7, six runs at once).
frame_250: all
	$(call frame_runs,build/frame_250,$(CORNERS),0.25,3)

frame_200: all
	$(call frame_runs,build/frame_200,tt,0.2,1)

# Long PIE streams on the model (recorded in doc/datasheet.rst, not in CI): the model's parameters at
# each corner with the static curve from 0 to 0.8 V (bench model_full), then symbol errors against
# amplitude at 80 and 100% depth with the noise estimate on (model/stream.py, CSV in build/model).
MODEL_FULL := build/signoff/muster_edge.sim.model_full/spec/model_full
model_streams: all
	signoff sim signoff/muster_edge.toml model_full --corner $(CORNERS) -j 3
	for c in tt ss_cold ff_hot; do $(PY) model/stream.py $(MODEL_FULL)/$$c build/model/streams_$$c.csv || exit 1; done

# The datasheet's plots and table (doc/plots.py) from the last `signoff run signoff/muster_edge.toml`
# (make check), the model_full runs and the streams; RUN_LABEL names the run on each plot.
RUN_LABEL ?= $(shell git rev-parse --short HEAD)
datasheet:
	$(PY) doc/plots.py build/signoff/muster_edge $(MODEL_FULL) build/model doc "$(RUN_LABEL)"

# Review R1: the envelope detector's characterisation at the three corners (recorded in the README).
envdet: all
	signoff sim signoff/muster_edge.toml envdet --corner tt,ss_cold,ff_hot -j 3

# Review R6, recorded (doc/design_review.rst): pd released inside a PIE low, whole macro at tt.
release_in_low: all
	signoff sim signoff/muster_edge.toml release --corner tt

# The crossings (outside CI, run once before the corners count as closed): each block's shortest
# bench at the combinations that the ranges allow, and at the three corners for comparison; the wake
# with the carrier off at every crossing, and at 400 mV and 0.8 V where the wake is longest (sf at
# 1.6 V, -20 and 85 C: 18.76 us with the carrier off) and where env and the low-pass's time constant
# are largest (ff_pass_high); the frame at 400 mV where a block's figure moves toward its limit
# (fs_cold_1v6: the smallest 400 mV step of the detector, 74.5 mV; ff_pass_high: the largest env at
# 0.8 V and the longest low-pass time constant); and the comparator at its supply-good level (5 to 8 mV
# above the startup bench's bg_vdd) at the four crossings where that level is under the project
# row's 1.4 V. The figures go to doc/crossings.rst (generated, with these commands).
CORNERS := tt,ss_cold,ff_hot
CROSS := ff_hot_1v6,ss_hot_1v6,sf_cold_1v6,sf_cold_1v95,sf_hot_1v6,sf_hot_1v95,fs_cold_1v6,fs_cold_1v95,fs_hot_1v6,fs_hot_1v95,tt_pass_high,tt_pass_low,ss_pass_low,ff_pass_high
FRAME_CROSS := fs_cold_1v6,ff_pass_high
WAKE_CROSS := sf_cold_1v6,sf_hot_1v6,ff_pass_high
COMP_BG := fs_hot_1v6:1.35 fs_cold_1v6:1.375 ff_pass_high:1.37 ff_hot_1v6:1.40
X_BLOCKS := signoff sim crossings/macro.toml envdet comp startup refloop --corner $(CORNERS),$(CROSS) --samples 0 -j 8 --out build/crossings/blocks
X_CORE := signoff sim crossings/core.toml core --corner $(CORNERS),$(CROSS) -j 8 --out build/crossings/core
X_WAKE := signoff sim crossings/macro.toml wake --corner $(CROSS) --at amp=0 -j 8 --out build/crossings/wake
X_WAKE_RF := signoff sim crossings/macro.toml wake --corner $(WAKE_CROSS) --at amp=0.4,0.8 -j 6 --out build/crossings/wake_rf
X_FRAME := signoff sim crossings/macro.toml frame --corner $(FRAME_CROSS) --at amp=0.4 -j 8 --out build/crossings/frame
COMP_BG_RUN = signoff sim crossings/macro.toml comp --corner $$c --at vdd=$$v --samples 0 --out build/crossings/comp_bg_$$c
crossings: all
	-$(X_BLOCKS)
	-$(X_CORE)
	-$(X_WAKE)
	-$(X_WAKE_RF)
	-$(X_FRAME)
	comp_bg=(); for cv in $(COMP_BG); do c=$${cv%:*}; v=$${cv#*:}; $(COMP_BG_RUN) || true; \
	  comp_bg+=("build/crossings/comp_bg_$$c=$(COMP_BG_RUN)"); done; \
	$(PY) -m muster_edge.crossings doc/crossings.rst $(CORNERS),$(CROSS) "build/crossings/blocks=$(X_BLOCKS)" \
	  "build/crossings/core=$(X_CORE)" "build/crossings/wake=$(X_WAKE)" "build/crossings/wake_rf=$(X_WAKE_RF)" \
	  "build/crossings/frame=$(X_FRAME)" "$${comp_bg[@]}"

check: all test
	bash .ci/signoff.sh

clean:
	rm -rf build
