# Unmurk receive slice: make targets.  `make` alone prints this help.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/unmurk.toml
CORNER ?= tt
# Where `signoff sim CONFIG BENCH` leaves a bench's run at a corner (it empties
# build/signoff/unmurk.sim.BENCH/ first, so each run of a bench replaces the last).
SIM = build/signoff/unmurk.sim.$(1)/spec/$(1)/$(2)
FOLLOW = $(PYTHON) scripts/follow_log.py
# The plots read these run folders, each as CORNER=FOLDER: by default those that make lane (tt),
# make lane-corners (ss, ff), make model, make threshold (CORNER=...), make mismatch and make flow
# write (each signoff sim of a bench empties its last run, so of model and threshold only the
# corner run last is there); RUN_DIR=build/signoff/unmurk points them all at a `signoff run`'s.
# A plot whose folders are missing is not drawn (a line says which and the command that makes them).
RUN_DIR ?=
ifeq ($(RUN_DIR),)
LANE_DIRS ?= tt=$(call SIM,lane,tt) ss=build/lane-corners/ss ff=build/lane-corners/ff
MODEL_DIRS ?= $(foreach c,tt ss ff,$(c)=$(call SIM,model,$(c)))
THRESHOLD_DIRS ?= $(foreach c,tt ss ff,$(c)=$(call SIM,threshold,$(c)))
MISMATCH_DIRS ?= $(foreach c,tt ss ff,$(c)=build/mismatch/$(c))
FLOW_DIR ?= $(call SIM,flow,tt)
else
LANE_DIRS ?= $(foreach c,tt ss ff,$(c)=$(RUN_DIR)/spec/lane/$(c))
MODEL_DIRS ?= $(foreach c,tt ss ff,$(c)=$(RUN_DIR)/spec/model/$(c))
THRESHOLD_DIRS ?= $(foreach c,tt ss ff,$(c)=$(RUN_DIR)/spec/threshold/$(c))
MISMATCH_DIRS ?= $(foreach c,tt ss ff,$(c)=$(RUN_DIR)/spec/mismatch/$(c))
FLOW_DIR ?= $(RUN_DIR)/spec/flow/tt
endif
# The run's name for the plots' captions (e.g. PLOT_RUN="CI 8a3a3c2"); the plots name their
# folders in their checkout, its commit and the commit drawn on in any case.  PLOT_OUT: where
# the PNGs go.  PLOT_SKIP: steps left out (e.g. PLOT_SKIP=channel,ctle: no ngspice run).
PLOT_RUN ?=
PLOT_OUT ?= plots
PLOT_SKIP ?=
PLOT_ARGS = --out-dir $(PLOT_OUT) $(if $(RUN_DIR),--run-dir $(RUN_DIR)) $(if $(PLOT_RUN),--run "$(PLOT_RUN)") \
  $(if $(PLOT_SKIP),--skip "$(PLOT_SKIP)") $(foreach d,$(LANE_DIRS),--lane $(d)) $(foreach d,$(MODEL_DIRS),--model $(d)) \
  $(foreach d,$(THRESHOLD_DIRS),--threshold $(d)) $(foreach d,$(MISMATCH_DIRS),--mismatch $(d)) --flow tt=$(FLOW_DIR)

RTL_SV := $(wildcard rtl/*.sv)

.PHONY: help setup test lane channel ctle budget plots signoff lane-corners clean lint synth reset logic model calpath slicer-drive slicer-trim threshold mismatch flow wires lock-sweep seed-spread dfe model-dfe

help:
	@echo "Unmurk receive slice: targets (results: see the README's section \"Where the results are\")"
	@echo "  make setup         the Python packages of requirements.txt, pinned (make test and make lane run it first)"
	@echo "  make test          the measurement code's tests (eye width, bits, energy, FFT pulse, budget, CTLE curves, run rule;"
	@echo "                     about 2 minutes)"
	@echo "  make lane          the whole lane in transistors at CORNER (tt|ss|ff, default tt), through signoff sim"
	@echo "                     (about 20 minutes and 30 CPU minutes), its progress on the console; results in"
	@echo "                     build/signoff/unmurk.sim.lane/spec/lane/CORNER/ (each run empties the last)"
	@echo "  make lane-corners  the lane at ss and ff as well (about 20 minutes each); each corner's run is kept"
	@echo "                     in build/lane-corners/CORNER/ (each signoff sim of the lane empties the last)"
	@echo "  make channel       the six bench channels (8, 12, 16, 20, 24, 28 dB): loss at 6.25 GHz and pulse check"
	@echo "                     (about a minute)"
	@echo "  make ctle          the CTLE's ac response over its codes (CORNER=tt|ss|ff; under a minute)"
	@echo "  make budget        the link budget at CORNER (about 3 CPU minutes and 4 minutes)"
	@echo "  make plots         redraw the PNGs in plots/ whose run folders exist: the channels and the CTLE from"
	@echo "                     runs by hand at tt; the eyes at tt, ss, ff from LANE_DIRS (make lane, make lane-corners);"
	@echo "                     the 16 dB pulse before and after the CTLE, the margin scan, the 128-code sweep and"
	@echo "                     the training from MODEL_DIRS (make model); the threshold DAC from THRESHOLD_DIRS"
	@echo "                     (make threshold); the offsets from MISMATCH_DIRS (make mismatch); the layout from"
	@echo "                     FLOW_DIR (make flow); the CTLE at tt, ss and ff side by side from the bench by hand"
	@echo "                     at each corner.  A plot without its folder is not drawn (one line names it and"
	@echo "                     the command); a plot of several corners with some missing goes to build/plots-partial/,"
	@echo "                     never over the one in plots/; fails only when a script fails.  RUN_DIR=build/signoff/unmurk"
	@echo "                     reads a signoff run's folders; PLOT_RUN=\"CI abc1234\" names the run in the captions"
	@echo "  make lint          Verilator lint of the logic (rtl/; seconds)"
	@echo "  make synth         Yosys synthesis of the logic (read_slang); fails on a latch"
	@echo "  make reset         the logic from power-up in Icarus: outputs checked for x or z (seconds)"
	@echo "  make flow          the logic through the stock OpenROAD flow on asap7, routed (signoff sim;"
	@echo "                     3 threads, about 20 to 30 minutes and 40 to 56 CPU minutes); results under"
	@echo "                     build/signoff/unmurk.sim.flow/"
	@echo "  make logic         the logic's self-checking bench around the model (Verilator; about 3 CPU minutes)"
	@echo "  make model         the lane trains itself on the model at CORNER (signoff sim), its progress on the console"
	@echo "                     (about 9 CPU minutes and 10 minutes of wall time a corner)"
	@echo "  make dfe           the DFE tap's bench at CORNER by hand (not in sign-off yet; some 25 CPU minutes)"
	@echo "  make model-dfe     the DFE mode on the model at CORNER by hand (not in sign-off yet; over 30 CPU minutes"
	@echo "                     with the tap's block run)"
	@echo "  make lock-sweep    the lock floors' sweep: the model around the real logic on channels of 16 to 28 dB"
	@echo "                     at tt and ss, floors off, the monitor's mask against the eye; writes"
	@echo "                     docs/lock-sweep.md (by hand, not in CI: block runs, then some 20 trainings and"
	@echo "                     sweeps, about 15 CPU minutes and 8 minutes of wall time on SWEEP_CORES=3)"
	@echo "  make seed-spread   the adaptation rows (adapt_8db, _12db, _16db) over training seeds 1 to 5 at tt, ss"
	@echo "                     and ff; writes docs/seed-spread.md (by hand, not in CI: some 45 trainings and 9"
	@echo "                     sweeps, about 40 CPU minutes, 15 minutes on SWEEP_CORES=3)"
	@echo "  make threshold     the error slicers' threshold over every code at CORNER (signoff sim; about 4 to 5"
	@echo "                     CPU minutes a corner)"
	@echo "  make mismatch      the seeded mismatch draws and the trim search, tt, ss and ff (in sign-off too;"
	@echo "                     about 20 CPU minutes and 10 minutes of wall time a corner in two processes)"
	@echo "  make calpath       the calibration state with PRBS7 live at the pads, tt, ss and ff (a longer"
	@echo "                     run by hand, not in CI: about 3.5 CPU minutes a corner)"
	@echo "  make slicer-drive  an error slicer's threshold at +-63 in the slice, behind the CTLE's output network"
	@echo "                     (alone and with the slice's four slicers) and behind 50 ohm, tt, ss and ff (by hand,"
	@echo "                     not in CI: about 7 to 9 CPU minutes a corner)"
	@echo "  make slicer-trim   the offset trim at every code, driven as the CTLE drives it, tt, ss and ff (by hand,"
	@echo "                     not in CI: about 17 CPU minutes a corner in two processes)"
	@echo "  make signoff       signoff run, whole, on each configuration in signoff/ (about 75 minutes on 8 cores,"
	@echo "                     some 350 CPU minutes)"
	@echo "  make clean         remove build/ (every run folder)"
	@echo "  make wires         every bench with corners at tt, ss and ff with (a) cwire doubled, (b) the nets between"
	@echo "                     blocks at the floorplan sketch's estimates, (c) at twice them, the three side by side"
	@echo "                     (signoff sim -j WIRE_CORES each, default 3; about 150 CPU minutes each, some 70 minutes"
	@echo "                     on 8 cores); writes docs/wire-loads.md against the 1x figures"
	@echo "                     of a signoff run of the same commit in RUN_DIR (default build/signoff/unmurk)"

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

lane: setup
	$(CHECK_CORNER)
	$(NEED) lane
	$(FOLLOW) $(call SIM,lane,$(CORNER))/command.log -- $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

lane-corners: setup
	$(NEED) lane
	@for c in ss ff; do \
	  $(FOLLOW) $(call SIM,lane,$$c)/command.log -- $(SIGNOFF) sim $(CONFIG) lane --corner $$c || exit 1; \
	  mkdir -p build/lane-corners && rm -rf build/lane-corners/$$c && \
	  cp -a $(call SIM,lane,$$c) build/lane-corners/$$c && echo "lane $$c: build/lane-corners/$$c"; \
	done

channel:
	$(NEED) channel
	$(SIGNOFF) sim $(CONFIG) channel

# A corner that the limits file does not hold fails here, before signoff empties the bench's
# last run folder.
CHECK_CORNER = @case "$(CORNER)" in tt|ss|ff) ;; *) echo "make: CORNER=$(CORNER) is not one of tt, ss, ff"; exit 1 ;; esac
# So does a program that the bench needs and PATH lacks (scripts/unmurk/tools.py: one line names it).
NEED = @$(PYTHON) scripts/unmurk/tools.py

ctle:
	$(CHECK_CORNER)
	$(NEED) ctle_ac
	$(SIGNOFF) sim $(CONFIG) ctle_ac --corner $(CORNER)

budget:
	$(CHECK_CORNER)
	$(NEED) budget
	$(SIGNOFF) sim $(CONFIG) budget --corner $(CORNER)

plots: setup
	$(PYTHON) scripts/plot_all.py $(PLOT_ARGS)

signoff:
	@for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$c || exit 1; \
	done

# The wire-load report.  Each case's runs in a folder of its own under build/wires/; a case whose
# sim ends non-zero (a row failed, or a bench) still goes to the report, which fails on any
# figure that it lacks.  The benches marked no_corners hold no wire load and are not rerun.
WIRE_CORES ?= 3
WIRE_DIR := build/wires
WIRE_RUN_DIR = $(if $(RUN_DIR),$(RUN_DIR),build/signoff/unmurk)
WIRE_SIM = $(SIGNOFF) sim $(CONFIG) $$($(PYTHON) scripts/wire_report.py --benches-with-corners) -j $(WIRE_CORES)

wires: setup
	@test -f $(WIRE_RUN_DIR)/spec/values.csv || { echo "wires: no signoff run in $(WIRE_RUN_DIR) (RUN_DIR=...)"; exit 1; }
	mkdir -p $(WIRE_DIR)
	{ $(WIRE_SIM) --at cwire=3e-16 --out $(WIRE_DIR)/doubled > $(WIRE_DIR)/doubled.log 2>&1 || echo "wires: signoff sim (a) ended non-zero"; } & \
	{ $(WIRE_SIM) $$($(PYTHON) scripts/wire_report.py --at-args 1) --out $(WIRE_DIR)/floorplan > $(WIRE_DIR)/floorplan.log 2>&1 || echo "wires: signoff sim (b) ended non-zero"; } & \
	{ $(WIRE_SIM) $$($(PYTHON) scripts/wire_report.py --at-args 2) --out $(WIRE_DIR)/floorplan2x > $(WIRE_DIR)/floorplan2x.log 2>&1 || echo "wires: signoff sim (c) ended non-zero"; } & \
	wait
	$(PYTHON) scripts/wire_report.py --run-dir $(WIRE_RUN_DIR) \
	  --case "(a) cwire doubled=$(WIRE_DIR)/doubled" \
	  --case "(b) floorplan=$(WIRE_DIR)/floorplan" \
	  --case "(c) twice the floorplan=$(WIRE_DIR)/floorplan2x" --out docs/wire-loads.md

lint:
	verilator --lint-only -Wall --top-module unmurk_ctrl $(RTL_SV)

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -s rtl/synth.ys
	@grep -E '^ +[0-9]+ +cells$$' build/synth/stat.txt
	@grep 'Longest topological path' build/synth/ltp.txt

reset:
	$(PYTHON) benches/reset.py

logic:
	$(PYTHON) benches/logic.py

flow:
	$(NEED) flow
	$(SIGNOFF) sim $(CONFIG) flow

model: setup
	$(CHECK_CORNER)
	$(NEED) model
	$(FOLLOW) $(call SIM,model,$(CORNER))/command.log -- $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

threshold:
	$(CHECK_CORNER)
	$(NEED) threshold
	$(SIGNOFF) sim $(CONFIG) threshold --corner $(CORNER)

mismatch:
	@mkdir -p build; for c in tt ss ff; do \
	  UNMURK_CORNER=$$c $(PYTHON) benches/mismatch.py > build/mismatch_$$c.log || exit 1; \
	  echo "mismatch $$c: build/mismatch_$$c.log"; \
	done

# The DFE mode's two benches, by hand at CORNER (outside the sign-off configuration until each fits
# its CPU: notes, the DFE mode's benches outside sign-off); run folders build/dfe/CORNER and
# build/model_dfe/CORNER, the printed figures in build/dfe_CORNER.txt and build/model_dfe_CORNER.txt.
dfe:
	$(CHECK_CORNER)
	$(NEED) dfe
	@mkdir -p build
	UNMURK_CORNER=$(CORNER) $(PYTHON) benches/dfe.py > build/dfe_$(CORNER).txt && cat build/dfe_$(CORNER).txt

model-dfe: setup
	$(CHECK_CORNER)
	$(NEED) model_dfe
	@mkdir -p build
	UNMURK_CORNER=$(CORNER) $(PYTHON) benches/model_dfe.py > build/model_dfe_$(CORNER).txt && cat build/model_dfe_$(CORNER).txt

# The longer model sweeps (outside CI): each runs its own block runs in its folder under build/.
SWEEP_CORES ?= 3

lock-sweep: setup
	$(PYTHON) scripts/lock_sweep.py -j $(SWEEP_CORES) --dir build/lock-sweep --out docs/lock-sweep.md

seed-spread: setup
	$(PYTHON) scripts/seed_spread.py -j $(SWEEP_CORES) --dir build/seed-spread --out docs/seed-spread.md

calpath:
	@mkdir -p build; for c in tt ss ff; do \
	  UNMURK_CORNER=$$c $(PYTHON) benches/cal_path.py > build/cal_path_$$c.log || exit 1; \
	  echo "cal_path $$c: build/cal_path_$$c.log"; \
	done

slicer-drive:
	@mkdir -p build; for c in tt ss ff; do \
	  UNMURK_CORNER=$$c $(PYTHON) benches/slicer_drive.py > build/slicer_drive_$$c.log || exit 1; \
	  echo "slicer_drive $$c: build/slicer_drive_$$c.log"; \
	done

slicer-trim:
	@mkdir -p build; for c in tt ss ff; do \
	  UNMURK_CORNER=$$c $(PYTHON) benches/slicer_char.py --trim-only > build/slicer_trim_$$c.log || exit 1; \
	  echo "slicer_char --trim-only $$c: build/slicer_trim_$$c.log"; \
	done

clean:
	rm -rf build
