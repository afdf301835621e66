# Makefile of the CT sigma-delta ADC macro: logic builds and checks (more targets to come).
#
#   make cosim      build/cosim/cal_ctrl_cosim.so: cal_ctrl for ngspice's d_cosim (Verilator)
#   make rtl-test   Icarus bench of the calibration controller's rules (exit 1 on a failure)
#   make cosim-smoke  test build with SETTLE = 4, WDIV4 = 1 (build/cosim_smoke/), for the smoke run
#   make smoke      ngspice smoke run: d_cosim logic + clkgen + retime on transistors at tt
#
# COSIM_PARAMS passes Verilator top-level parameter overrides to the cosim build, e.g.
#   make -B cosim COSIM_PARAMS="-GSETTLE=64 -GBIAS_Q4=-3"
# Builds are single-job and use no -march=native.

NGSPICE      ?= ngspice
IVERILOG     ?= iverilog
VVP          ?= vvp
COSIM_DIR    := build/cosim
COSIM_PARAMS ?=
RTL          := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv

.PHONY: cosim cosim-smoke rtl-test smoke

cosim: $(COSIM_DIR)/cal_ctrl_cosim.so
cosim-smoke: build/cosim_smoke/cal_ctrl_cosim.so

# vlnggen names the library after the first *.v source: link the wrapper in under that name.
# $(call vlnggen,folder,parameter overrides)
define vlnggen
	mkdir -p $(1)
	rm -rf $(1)/cal_ctrl_cosim_obj_dir $(1)/cal_ctrl_cosim.so $(1)/cal_ctrl_cosim.v
	ln -s ../../rtl/cal_ctrl_cosim.sv $(1)/cal_ctrl_cosim.v
	cd $(1) && MAKEFLAGS= $(NGSPICE) vlnggen -- --top-module cal_ctrl_cosim --build-jobs 1 \
	    -Wno-fatal $(2) cal_ctrl_cosim.v ../../rtl/cal_ctrl.sv
	test -f $(1)/cal_ctrl_cosim.so
endef

$(COSIM_DIR)/cal_ctrl_cosim.so: $(RTL)
	$(call vlnggen,$(COSIM_DIR),$(COSIM_PARAMS))

build/cosim_smoke/cal_ctrl_cosim.so: $(RTL)
	$(call vlnggen,build/cosim_smoke,-GSETTLE=4 -GWDIV4=1)

rtl-test:
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/cal_ctrl_tb.vvp tests/rtl/cal_ctrl_tb.sv rtl/cal_ctrl.sv
	$(VVP) -n build/rtl/cal_ctrl_tb.vvp

# One ngspice thread; the kit's models need ngbehavior=hsa before the deck is read.
smoke: cosim-smoke
	mkdir -p build/smoke
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/smoke/.spiceinit
	SPICE_USERINIT_DIR=build/smoke $(NGSPICE) -b tests/cosim/smoke.sp -o build/smoke/smoke.log
	grep -E '^[a-z_0-9]+ *= ' build/smoke/smoke.log

# --- The cosim bench's logic, a test build: SETTLE = 32 and WDIV4 = 1 (windows / 4, thresholds / 2,
# so T = T0 sqrt(N) holds: 16-clock FAST windows), so that three steps fit its 120 clocks at about
# 5 s a clock; the loop design's constants (design/loop_design.json): D = 2, CORR_SIGN = +1,
# T0 = 8/16 LSB per clock.
.PHONY: cosim-bench
cosim-bench: build/cosim_bench/cal_ctrl_cosim.so

build/cosim_bench/cal_ctrl_cosim.so: $(RTL)
	$(call vlnggen,build/cosim_bench,-GSETTLE=32 -GWDIV4=1 -GD=2 -GCORR_SIGN=1 -GT0_Q4=8 -GBIAS_Q4=0)

# --- Project targets ------------------------------------------------------------------------------
#   make setup        Python packages of requirements.txt and the d_cosim libraries
#   make run          the main job: the whole modulator on transistors at typical (loop_cal, 1,168
#                     clocks: two to four hours on one thread), its SNDR and
#                     spectrum plot (build/run/)
#   make test         the tests: Python, the logic's Icarus bench, then signoff run on every
#                     configuration in signoff/, then the pending list (what .ci/run calls)
#   make design       the loop design (design/loop_design.json and the behavioural plots in doc/img)
#   make loop-record  the transistor loops whole at typical (records/loop_record.toml), outside CI:
#                     loop_cal, loop and cancel at typical
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup run test pytest signoff design loop-record

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(MAKE) cosim cosim-bench

run: setup
	signoff sim records/loop_record.toml loop_cal --corner tt --out build/run
	$(PYTHON) -m ctsd.bitstream build/run/spec/loop_cal/tt/rec.txt 1.8 128 --tone 7500 \
	    --grid 390.625e-9,0,6 --plot build/run/spectrum.png
	@echo "spectrum: build/run/spectrum.png"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim-bench
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest rtl-test signoff
	@echo "== signoff/pending"; cat signoff/pending

design:
	$(PYTHON) -m design.design

loop-record: cosim-bench
	signoff sim records/loop_record.toml loop_cal loop cancel --corner tt --out build/records/loop
