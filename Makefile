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

# --- The cosim bench's logic, a test build: the product's windows (WDIV4 = 0: 64-clock FAST windows)
# with SETTLE = 16 and T0_Q4 = 1 (FAST threshold T = 8, half a unit of v w2), so that two FAST
# windows fit the bench's 160 clocks; the loop design's D = 2, CORR_SIGN = +1, BIAS 0
# (design/loop_design.json). Chosen on the behavioural loop (python3 -m design.cal_runs windows
# --phases 100, 400 runs, the logic's window alignment): at code 63 the first window's sum of v w2
# is -9.7 with a standard deviation of 2.8, so its step lies 3.3 sd beyond T, a step of 2 codes or
# more (4 T) 2.8 sd, of 4 or more (8 T) 2.0 sd; the second window (code 55-62) -8.3, sd 2.7: its
# step 2.9 sd beyond T. python3 -m design.cal_runs cosim --phases 100: 5 to 16 steps in 400 of 400
# runs. The build before (WDIV4 = 1: 16-clock windows, SETTLE = 32, T0_Q4 = 2) had its first
# window's sum at -2.1, sd 1.2, 1.4 sd from T (the second 0.4 sd): 3 steps or more in 341 of 400
# runs at the logic's alignment. With T0_Q4 = 1 a window steps on any nonzero sum (the sum of
# v w2 is an integer): the test build shows the loop's correlation on the transistors, not the
# thresholds' design, which the model judges.
.PHONY: cosim-bench
cosim-bench: build/cosim_bench/cal_ctrl_cosim.so

build/cosim_bench/cal_ctrl_cosim.so: $(RTL)
	$(call vlnggen,build/cosim_bench,-GSETTLE=16 -GWDIV4=0 -GD=2 -GCORR_SIGN=1 -GT0_Q4=1 -GBIAS_Q4=0)

# --- Project targets ------------------------------------------------------------------------------
#   make setup        Python packages of requirements.txt and the d_cosim libraries
#   make run          the main job, in seconds after the setup: the behavioural loop model of design/
#                     (no transistors) at typical, the typical calibrated code of
#                     design/loop_design.json, -3 dBFS tone, test DACs idle; prints its SNDR (65,536
#                     clocks, and the short-record estimate on the loop benches' analysed length) and
#                     writes its spectrum to build/run/spectrum_behavioural.png
#   make test         the tests: Python, the logic's Icarus bench, then signoff run on every
#                     configuration in signoff/, then the pending list (what .ci/run calls)
#   make design       the loop design (design/loop_design.json and the behavioural plots in doc/img)
#   make gds          the drawn blocks' GDS from their scripts (build/gds/CELL.gds from layout/CELL.py),
#                     which signoff's configurations read; make signoff builds them first; never committed
#   make layout-png   the layout pictures of doc/img from the same scripts
#   make loop-corners the transistor loop at ss_cold and ff_hot with each corner's calibrated code
#   make loop-record  the transistor records outside CI (records/loop_record.toml), at typical: the
#                     test-line cancellation (cancel, 624 clocks) and loop_cal at two tighter settings
#                     (loop_cal_tight, loop_cal_tight2, 816 clocks each). About 45 minutes to two
#                     hours each on one thread (loop_cal_tight: 2,776 s); loop and loop_cal
#                     themselves run in CI
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup run test pytest signoff design loop-record loop-corners gds layout-png

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(MAKE) cosim cosim-bench

run: setup
	$(PYTHON) -m design.behavioural_run --out build/run

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim-bench gds
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest rtl-test signoff
	@echo "== signoff/pending"; cat signoff/pending

design:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m design.design

# --- Drawn blocks: each GDS is built from its script (never committed) before signoff runs
build/gds/%.gds: layout/%.py
	mkdir -p build/gds && $(PYTHON) layout/$*.py build/gds/$*.gds

gds: build/gds/ota1.gds build/gds/capbank1.gds

# The layouts' pictures (doc/img, committed)
layout-png:
	mkdir -p build/gds
	$(PYTHON) layout/ota1.py build/gds/ota1.gds --png doc/img/ota1_layout.png
	$(PYTHON) layout/capbank1.py build/gds/capbank1.gds --png doc/img/capbank1_layout.png

loop-record: cosim-bench
	signoff sim records/loop_record.toml cancel loop_cal_tight loop_cal_tight2 --corner tt \
	    --out build/records/loop

# The transistor loop at ss_cold and ff_hot with each corner's calibrated code (design review R2-4):
# the figures go in runs/loop_corners.md, failures too.
loop-corners:
	signoff sim records/loop_record.toml loop_ss_cold_cal --corner ss_cold --out build/records/ss_cold
	signoff sim records/loop_record.toml loop_ff_hot_cal --corner ff_hot --out build/records/ff_hot

# --- Numerical charge error of integrator 1 (doc/design_notes.rst, of that title) -------------------
#   make int1-numerr  benches/int1_numerr.sp (int1 open loop at code 30, driven as in the loop) at
#                     every solver setting below, at most 3 runs at a time, one ngspice thread each;
#                     then the table of ctsd.numerr against the reference "ref" (build/int1_numerr/)
# Each setting: NUMERR_OPT_x (.option line after signoff's `.option seed=1 method=gear`), NUMERR_TMAX_x
# (the .tran's maximum step), NUMERR_NAME_x (the table's label). The kit's models are included
# directly (as signoff's run.sp does, without the slower .lib call), with ngbehavior=hsa set in the
# run folder's .spiceinit before the deck is read.
PDK_ROOT      ?= /opt/pdk
NUMERR_DIR    := build/int1_numerr
NUMERR_CLOCKS ?= 514
NUMERR_SETTINGS ?= ref ref2 a b c d e f g h i j k l m n o
NUMERR_KIT    := $(PDK_ROOT)/sky130A/libs.tech/combined
NUMERR_NAME_ref  := ref: reltol 1e-5 abstol 1e-14 vntol 1e-8 chgtol 1e-17, tmax 5n
NUMERR_OPT_ref   := klu reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-17
NUMERR_TMAX_ref  := 5n
NUMERR_NAME_ref2 := ref2: ref with reltol 3e-6
NUMERR_OPT_ref2  := klu reltol=3e-6 abstol=1e-14 vntol=1e-8 chgtol=1e-17
NUMERR_TMAX_ref2 := 5n
NUMERR_NAME_a    := a: loop benches today (defaults), tmax 20n
NUMERR_OPT_a     := klu
NUMERR_TMAX_a    := 20n
NUMERR_NAME_b    := b: a + chgtol 1e-13
NUMERR_OPT_b     := klu chgtol=1e-13
NUMERR_TMAX_b    := 20n
NUMERR_NAME_c    := c: b + bypass=1
NUMERR_OPT_c     := klu chgtol=1e-13 bypass=1
NUMERR_TMAX_c    := 20n
NUMERR_NAME_d    := d: b with tmax 50n
NUMERR_OPT_d     := klu chgtol=1e-13
NUMERR_TMAX_d    := 50n
NUMERR_NAME_e    := e: abstol 1e-10 vntol 1e-5 chgtol 1e-13 (old loose)
NUMERR_OPT_e     := klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
NUMERR_TMAX_e    := 20n
NUMERR_NAME_f    := f: a + reltol 1e-4
NUMERR_OPT_f     := klu reltol=1e-4
NUMERR_TMAX_f    := 20n
NUMERR_NAME_g    := g: a + trtol 1
NUMERR_OPT_g     := klu trtol=1
NUMERR_TMAX_g    := 20n
NUMERR_NAME_h    := h: a with tmax 5n
NUMERR_OPT_h     := klu
NUMERR_TMAX_h    := 5n
NUMERR_NAME_i    := i: a + bypass=1
NUMERR_OPT_i     := klu bypass=1
NUMERR_TMAX_i    := 20n
NUMERR_NAME_j    := j: e + bypass=1 (the first cut loop records)
NUMERR_OPT_j     := klu abstol=1e-10 vntol=1e-5 chgtol=1e-13 bypass=1
NUMERR_TMAX_j    := 20n
NUMERR_NAME_k    := k: a with tmax 10n
NUMERR_OPT_k     := klu
NUMERR_TMAX_k    := 10n
NUMERR_NAME_l    := l: b with tmax 5n
NUMERR_OPT_l     := klu chgtol=1e-13
NUMERR_TMAX_l    := 5n
NUMERR_NAME_m    := m: a with method=trap
NUMERR_OPT_m     := klu method=trap
NUMERR_TMAX_m    := 20n
NUMERR_NAME_n    := n: m + trtol 20
NUMERR_OPT_n     := klu method=trap trtol=20
NUMERR_TMAX_n    := 20n
NUMERR_NAME_o    := o: m + chgtol 1e-13
NUMERR_OPT_o     := klu method=trap chgtol=1e-13
NUMERR_TMAX_o    := 20n
# ref3: ref with a 2 ns step limit, over the first 128 clocks only (about 15 minutes): shows how far
# ref has converged in the step limit (make int1-numerr-tmax).
NUMERR_NAME_ref3 := ref3: ref with tmax 2n (128 clocks)
NUMERR_OPT_ref3  := klu reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-17
NUMERR_TMAX_ref3 := 2n
NUMERR_CLOCKS_ref3 := 128
NUMERR_CELLS  := cells/int1.spice cells/ota1.spice cells/dac1.spice cells/capbank1.spice cells/bias.spice
NUMERR_RECORDS := $(foreach s,$(NUMERR_SETTINGS),$(NUMERR_DIR)/$(s)/rec.txt)

.PHONY: int1-numerr int1-numerr-runs int1-numerr-tmax
int1-numerr:
	$(MAKE) -j3 int1-numerr-runs
	$(PYTHON) -m ctsd.numerr $(NUMERR_DIR)/ref $(filter-out $(NUMERR_DIR)/ref,$(NUMERR_RECORDS:/rec.txt=)) \
	    --plot $(NUMERR_DIR)/numerr_spectra.png

int1-numerr-runs: $(NUMERR_RECORDS)

int1-numerr-tmax:
	$(MAKE) -j3 int1-numerr-runs $(NUMERR_DIR)/ref3/rec.txt
	$(PYTHON) -m ctsd.numerr $(NUMERR_DIR)/ref $(NUMERR_DIR)/ref3 $(NUMERR_DIR)/ref2 \
	    $(filter-out $(NUMERR_DIR)/ref $(NUMERR_DIR)/ref2,$(NUMERR_RECORDS:/rec.txt=)) --clocks 128

# The DAC sequence of the behavioural loop over every clock the deck runs (the first 16, the record,
# and one more).
$(NUMERR_DIR)/seq/numerr_dac.spice: design/int1_sequence.py design/loop.py design/loop_design.json
	$(PYTHON) -m design.int1_sequence $$(( $(NUMERR_CLOCKS) + 18 )) $(NUMERR_DIR)/seq

$(NUMERR_DIR)/models_tt.spice:
	mkdir -p $(@D)
	printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n' > $@
	for f in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
	    rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do \
	    test -f $(NUMERR_KIT)/$$f.spice || { echo "missing $(NUMERR_KIT)/$$f.spice"; exit 1; }; \
	    echo ".include $(NUMERR_KIT)/$$f.spice" >> $@; done
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> $@

# A run is redone when the deck, a cell or the sequence changes; after changing a setting here,
# remove its folder (the reference's take an hour).
$(NUMERR_DIR)/%/rec.txt: benches/int1_numerr.sp $(NUMERR_CELLS) $(NUMERR_DIR)/models_tt.spice \
    $(NUMERR_DIR)/seq/numerr_dac.spice
	@test -n "$(NUMERR_OPT_$*)" || { echo "no setting '$*' (NUMERR_OPT_$*)"; exit 1; }
	mkdir -p $(@D)
	rm -f $@ $(@D)/run.log
	cp $(NUMERR_DIR)/seq/numerr_dac.spice $(NUMERR_DIR)/seq/numerr_seq.txt $(@D)/
	{ echo '* setting $(NUMERR_NAME_$*)'; cat $(NUMERR_DIR)/models_tt.spice; \
	  echo '.option seed=1 method=gear'; echo '.option $(NUMERR_OPT_$*)'; echo '.temp 27'; \
	  echo '.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10e-6'; \
	  echo '.param tmax=$(NUMERR_TMAX_$*) clocks=$(or $(NUMERR_CLOCKS_$*),$(NUMERR_CLOCKS))'; } > $(@D)/numerr_run.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=12\nset ngbehavior=hsa\n' > $(@D)/.spiceinit
	cd $(@D) && SPICE_USERINIT_DIR=. $(NGSPICE) -b $(CURDIR)/benches/int1_numerr.sp -o run.log > /dev/null
	test -s $@
