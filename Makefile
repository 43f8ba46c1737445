# jesrange make targets

SIGNOFF  ?= signoff
CONFIG   ?= signoff/jesrange.toml
BENCH    ?= scene_3m0
CORNER   ?= tt
TCLSH    ?= tclsh
IVERILOG ?= iverilog
SCENES   := 1m5 3m0 4m5 move held bright
STEP_US  := 210
MOVE_US  := 280
HELD_US  := 100
BRIGHT_A := 4.5e-9

.PHONY: all channel check scenes rtl sim signoff tests clean crossings offset200 layout kitrules picture

all: scenes rtl layout

# Build the sequencer for d_cosim
# The short build has SLEEP of 20 cycles and ADAPT of 10 cycles for the channel benches.
rtl: build/rtl/jesrange_seq.vvp build/rtl/jesrange_seq_short.vvp

build/rtl/jesrange_seq.vvp: rtl/jesrange_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

build/rtl/jesrange_seq_short.vvp: rtl/jesrange_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -P jesrange_seq.SLEEP_CYCLES=20 -P jesrange_seq.ADAPT_CYCLES=10 -o $@ $<

# Rebuild the scenes next to the committed cases
scenes: $(foreach s,$(SCENES),build/scenes/scene_$(s).spice) build/scenes/frames_still.spice

build/scenes/scene_%.spice: scripts/scene.tcl
	mkdir -p build/scenes
	$(TCLSH) scripts/scene.tcl $(subst m,.,$*) $(STEP_US) $@

# The object at 5 m moves to 4.5 m during the second sleep
build/scenes/scene_move.spice: scripts/scene.tcl
	mkdir -p build/scenes
	$(TCLSH) scripts/scene.tcl 5.0 $(STEP_US) $@ 4.5 $(MOVE_US)

# The 3 m scene from the middle of RESET, so the receptors hold it through the first sleep
build/scenes/scene_held.spice: scripts/scene.tcl
	mkdir -p build/scenes
	$(TCLSH) scripts/scene.tcl 3.0 $(HELD_US) $@

# The 3 m scene on a 4.5 nA background, the top of the photocurrent range
build/scenes/scene_bright.spice: scripts/scene.tcl
	mkdir -p build/scenes
	$(TCLSH) scripts/scene.tcl -background $(BRIGHT_A) 3.0 $(STEP_US) $@

# The still scene of the many-frames bench, driven as the sequencer's RTL schedules it
build/scenes/frames_still.spice: scripts/frames.tcl scripts/scene.tcl rtl/jesrange_seq.sv
	mkdir -p build/scenes
	$(TCLSH) scripts/frames.tcl $@

# Refresh the committed scenes
cases: scenes build/scenes/frames_still.spice
	cp build/scenes/scene_*.spice build/scenes/frames_still.spice tests/cases/

# Draw the row slice
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/row_slice.gds

build/layout/row_slice.gds: layout/row_slice.tcl layout/tracks.tcl layout/pixel.tcl layout/row_end.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/row_slice.tcl </dev/null

# Run the front-end rules of the kit's KLayout deck that the sign-off deck does not carry
# poly.7 is the least source and drain length, 0.25 um.
KIT_RULES ?= poly.7
kitrules: build/layout/row_slice.gds
	$(TCLSH) scripts/kit_rule.tcl $< $(KIT_RULES)

# Draw the picture of the row slice for the documents
PYTHON_EXE ?= python3
picture: build/layout/row_slice.gds
	$(PYTHON_EXE) scripts/layout_picture.py $< doc/row_slice.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Run the whole channel on the 3 m scene at typical
channel: all
	$(SIGNOFF) sim $(CONFIG) scene_3m0 --corner tt

# Run one bench at one corner
sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run each block's shortest bench at the crossings of the specification's ranges
crossings: all
	$(TCLSH) scripts/crossings.tcl

# Run the row offset with 200 mismatch samples at typical
offset200: all
	$(SIGNOFF) sim $(CONFIG) row_offset --corner tt --samples 200 -j 2 --out build/offset200

# Run the project's own tests
# The plot tests need gnuplot, which .ci/run installs.
tests: all
	@command -v gnuplot >/dev/null 2>&1 || { echo "make tests: gnuplot is missing (apt-get install -y gnuplot-nox)" >&2; exit 1; }
	$(TCLSH) tests/run.tcl

# Run the sign-off on every configuration
signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: tests logic kitrules signoff

clean:
	rm -rf build

# Sequencer logic test, reset test and layout
VVP ?= vvp
LOGIC := build/logic

.PHONY: logic logic_reset flow

logic: $(LOGIC)/jesrange_seq_tb.vvp
	$(VVP) -n $<

logic_reset: $(LOGIC)/jesrange_reset_tb.vvp
	$(VVP) -n $<

$(LOGIC)/%.vvp: rtl/jesrange_seq.sv tests/logic/%.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -g2012 -o $@ $^

flow:
	$(TCLSH) flow/run.tcl

# Real-number model
# PARAMS picks the parameter file. The ADAPT share and shift are read from its comment lines, where
# the model bench wrote what it measured at the file's corner.
MODEL       := build/model
RECORDS     := build/records
PARAMS      ?= model/params_tt.txt
ADAPT_SHIFT ?= $(shell sed -n 's/^\# adapt_shift \([^,]*\),.*/\1/p' $(PARAMS))
ADAPT_SHARE ?= $(shell sed -n 's/^\# adapt_share \([^,]*\),.*/\1/p' $(PARAMS))
FRAMES      ?= 320
NO_SHARE     = $(error $(PARAMS) carries no ADAPT share or shift line; write it with the model bench)
MODEL_SOURCES := model/jesrange_scene.sv rtl/jesrange_seq.sv model/jesrange_model.sv

.PHONY: model_wake record_distance record_sleep record_still record_still_hot

$(MODEL)/wake_tb.vvp: $(MODEL_SOURCES) model/wake_measure.sv model/wake_tb.sv model/scene_drive.svh model/clock_drive.svh
	mkdir -p $(MODEL)
	$(IVERILOG) -g2012 -I model -o $@ $(MODEL_SOURCES) model/wake_measure.sv model/wake_tb.sv

model_wake: $(MODEL)/wake_tb.vvp
	$(if $(and $(ADAPT_SHARE),$(ADAPT_SHIFT)),,$(NO_SHARE))
	$(VVP) -n $< +params=$(PARAMS) +window_us=44.8 +adapt_share=$(ADAPT_SHARE)

record_distance record_sleep: $(MODEL_SOURCES) model/record.tcl model/record_tb.sv model/wake_measure.sv model/wake_tb.sv model/scene_drive.svh model/clock_drive.svh
	$(TCLSH) model/record.tcl $(@:record_%=%) $(RECORDS)/$(@:record_%=%).txt -params $(PARAMS)

record_still: $(MODEL_SOURCES) model/record.tcl model/record_tb.sv model/scene_drive.svh model/clock_drive.svh
	$(if $(and $(ADAPT_SHARE),$(ADAPT_SHIFT)),,$(NO_SHARE))
	$(TCLSH) model/record.tcl still $(RECORDS)/still.txt -params $(PARAMS) -frames $(FRAMES) \
	  -adapt_shift $(ADAPT_SHIFT) -adapt_share $(ADAPT_SHARE)

# Record a still object for 1 s at the fast corner (ff, 1.98 V, 70 C), about 40 CPU-minutes
record_still_hot:
	$(MAKE) -s record_still PARAMS=model/params_fast.txt FRAMES=4300
	mv $(RECORDS)/still.txt $(RECORDS)/still_hot.txt

# Sequencer bench around the channel model
.PHONY: logic_bench

$(LOGIC)/jesrange_logic_bench.vvp: $(MODEL_SOURCES) tests/logic/jesrange_logic_bench.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -g2012 -I model -o $@ $(MODEL_SOURCES) tests/logic/jesrange_logic_bench.sv

logic_bench: $(LOGIC)/jesrange_logic_bench.vvp
	$(if $(and $(ADAPT_SHARE),$(ADAPT_SHIFT)),,$(NO_SHARE))
	$(VVP) -n $< +params=$(PARAMS) +adapt_share=$(ADAPT_SHARE) +adapt_shift=$(ADAPT_SHIFT)

# Datasheet plots
# gnuplot reads its plot size from sim/datasheet/gnuplot, which ngspice cannot set itself.
DATASHEET_PLOTS := step wake supply
DISTANCE_RECORD := build/records/distance.txt

.PHONY: datasheet gnuplot

# Install gnuplot for the plots, as root
gnuplot:
	@command -v gnuplot >/dev/null 2>&1 || { \
	  if [ "$$(id -u)" = 0 ]; then \
	    echo "make: installing gnuplot-nox"; \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox || \
	    { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }; \
	  else \
	    echo "make datasheet: gnuplot is missing and only root can install it (apt-get install -y gnuplot-nox)" >&2; \
	    exit 1; \
	  fi; }
	@command -v gnuplot >/dev/null 2>&1 || { echo "make datasheet: gnuplot-nox did not install" >&2; exit 1; }

datasheet: gnuplot all picture record_distance
	@for plot in $(DATASHEET_PLOTS); do \
	  echo "make datasheet: plot_$$plot at tt"; \
	  XDG_CONFIG_HOME=$(CURDIR)/sim/datasheet $(SIGNOFF) sim sim/datasheet.toml plot_$$plot --corner tt \
	    --out build/datasheet/plot_$$plot || exit 1; \
	  png=build/datasheet/plot_$$plot/spec/plot_$$plot/tt/$$plot.png; \
	  [ -s $$png ] || { echo "make datasheet: plot_$$plot drew no $$png" >&2; exit 1; }; \
	  cp $$png doc/$$plot.png; \
	done
	@[ -s $(DISTANCE_RECORD) ] || { \
	  echo "make datasheet: $(DISTANCE_RECORD) is missing; make record_distance did not write it" >&2; exit 1; }
	$(TCLSH) scripts/plot_table.tcl $(DISTANCE_RECORD) build/datasheet/code_distance/code_distance.png \
	  -title "Code against distance, real-number model" -xlabel "distance (m)" -ylabel "code" -name code
	cp build/datasheet/code_distance/code_distance.png doc/code_distance.png

# Transistor points for the long records: the wake-up after a 1 ms SLEEP at tt
.PHONY: record_points

build/rtl/jesrange_seq_1ms.vvp: rtl/jesrange_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -P jesrange_seq.SLEEP_CYCLES=1000 -o $@ $<

record_points: all build/rtl/jesrange_seq_1ms.vvp
	$(SIGNOFF) sim sim/records.toml wake_1ms --corner tt --out build/records/wake_1ms

# Row slice through 48 frames of a still scene at every corner
# Each corner takes about 16 CPU-minutes, too long for CI. FRAMES_VIEW=--schematic runs the
# schematic while the drawn slice does not match it.
FRAMES_VIEW ?=
FRAMES_CORNERS := fast tt slow

.PHONY: frames

frames: all
	@status=0; for corner in $(FRAMES_CORNERS); do \
	  echo "make frames: many_frames at $$corner"; \
	  $(SIGNOFF) sim sim/frames.toml many_frames --corner $$corner $(FRAMES_VIEW) --out build/frames/$$corner || status=1; \
	done; exit $$status
