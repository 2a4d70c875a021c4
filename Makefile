# Unmurk receive slice: make targets.  `make` alone prints this help.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/unmurk.toml
CORNER ?= tt
LANE_DIR ?= build/lane/tt
FLOW_DIR ?= build/signoff/unmurk.sim.flow/spec/flow/tt

RTL_SV := $(wildcard rtl/*.sv)

.PHONY: help test lane channel ctle budget plots signoff lane-corners clean lint synth reset logic model calpath threshold mismatch flow

help:
	@echo "Unmurk receive slice: targets"
	@echo "  make test          the measurement code's tests (eye width, bits, energy, FFT pulse, budget, CTLE curves, run rule)"
	@echo "  make lane          the whole lane in transistors at typical, through signoff sim"
	@echo "  make lane-corners  the lane at ss and ff as well (about 30 CPU minutes each)"
	@echo "  make channel       the three bench channels: loss at 6.25 GHz and pulse check"
	@echo "  make ctle          the CTLE's ac response over its codes (CORNER=tt|ss|ff)"
	@echo "  make budget        the link budget at CORNER"
	@echo "  make plots         regenerate the PNG plots in plots/ (the eye from the lane run in LANE_DIR,"
	@echo "                     the routed logic from the flow run in FLOW_DIR, which make flow writes)"
	@echo "  make lint          Verilator lint of the logic (rtl/)"
	@echo "  make synth         Yosys synthesis of the logic (read_slang); fails on a latch"
	@echo "  make reset         the logic from power-up in Icarus: outputs checked for x or z"
	@echo "  make flow          the logic through the stock OpenROAD flow on asap7, routed (signoff sim;"
	@echo "                     3 threads, about 20 to 30 minutes and 38 CPU minutes); results under build/signoff/unmurk.sim.flow/"
	@echo "  make logic         the logic's self-checking bench around the model (Verilator)"
	@echo "  make model         the lane trains itself on the model at CORNER (signoff sim)"
	@echo "  make threshold     the error slicers' threshold over every code at CORNER (signoff sim)"
	@echo "  make mismatch      the seeded mismatch draws and the trim search, tt, ss and ff (in sign-off too;"
	@echo "                     about 20 CPU minutes and 10 minutes of wall time a corner in two processes)"
	@echo "  make calpath       the calibration state with PRBS7 live at the pads, tt, ss and ff (a longer"
	@echo "                     run by hand, not in CI: about 3.5 CPU minutes a corner)"
	@echo "  make signoff       signoff run, whole, on each configuration in signoff/"

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

lane-corners:
	$(SIGNOFF) sim $(CONFIG) lane --corner ss
	$(SIGNOFF) sim $(CONFIG) lane --corner ff

channel:
	$(SIGNOFF) sim $(CONFIG) channel

ctle:
	$(SIGNOFF) sim $(CONFIG) ctle_ac --corner $(CORNER)

budget:
	$(SIGNOFF) sim $(CONFIG) budget --corner $(CORNER)

plots:
	$(PYTHON) benches/channel.py --plot
	$(PYTHON) benches/ctle_ac.py --plot
	$(PYTHON) scripts/plot_eye.py $(LANE_DIR)
	$(PYTHON) scripts/plot_offsets.py
	$(PYTHON) scripts/plot_layout.py $(FLOW_DIR)

signoff:
	@for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$c || exit 1; \
	done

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
	$(SIGNOFF) sim $(CONFIG) flow

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

threshold:
	$(SIGNOFF) sim $(CONFIG) threshold --corner $(CORNER)

mismatch:
	@mkdir -p build; for c in tt ss ff; do \
	  UNMURK_CORNER=$$c $(PYTHON) benches/mismatch.py > build/mismatch_$$c.log || exit 1; \
	  echo "mismatch $$c: build/mismatch_$$c.log"; \
	done

calpath:
	@mkdir -p build; for c in tt ss ff; do \
	  UNMURK_CORNER=$$c $(PYTHON) benches/cal_path.py > build/cal_path_$$c.log || exit 1; \
	  echo "cal_path $$c: build/cal_path_$$c.log"; \
	done

clean:
	rm -rf build
