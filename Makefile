# blurail-monitor
CONFIG  := signoff/blurail_monitor.toml
EXTRA   := bench/extra.toml
CORNER  ?= tt
TEMP    ?=
PYTHON  ?= python3

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
SIGNOFF_CORNER = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
AT = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all rtl test sim mc crossings drift signoff layout lvs pex flow gate model datasheet clean

all: rtl

# sequencer for d_cosim
rtl: build/rtl/bm_seq.vvp

build/rtl/bm_seq.vvp: rtl/bm_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/bm_seq.sv

# pytest and matplotlib come from requirements.txt when either is missing
test: rtl
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || { \
	  echo "pytest or matplotlib not found, installing requirements.txt"; \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt; }
	$(PYTHON) -m pytest -q tests

# power-up on both ramps, step to 1.40 V and fall to 0.9 V
sim: rtl layout
	signoff sim $(CONFIG) sim --corner $(SIGNOFF_CORNER) $(AT)
	signoff sim $(EXTRA) sim_slow --corner $(SIGNOFF_CORNER) $(AT)

# fixed-seed mismatch set
mc: rtl layout
	signoff sim $(CONFIG) cal --corner $(SIGNOFF_CORNER) $(AT) --samples 20 --out build/mc_cal
	signoff sim $(CONFIG) ramp_hold --corner $(SIGNOFF_CORNER) $(AT) --samples 16 --out build/mc_ramp
	@echo "== reset-valid floor on the 100 us ramp, per sample (V; 0 where rst_n never passed 0.2 V) =="
	@found=$$(grep -H "^floor_v = " build/mc_ramp/spec/ramp_hold/*/run.log) || { echo "no floor_v printed"; exit 1; }; \
	echo "$$found" | sed 's#build/mc_ramp/spec/ramp_hold/\([^/]*\)/run.log:floor_v = #\1 #'

# each block's shortest bench with temperature and process crossed (ss at 125 C, ff at -40 C)
CROSS_MAIN  := ref_line ref_start ref_loop por vi_loop
CROSS_EXTRA := div_block out_block comp_block dac_sweep
crossings: rtl layout
	@status=0; \
	signoff sim $(CONFIG) $(CROSS_MAIN) --corner ss_cold --at temp=125 --out build/crossings/main_ss_125 || status=1; \
	signoff sim $(CONFIG) $(CROSS_MAIN) --corner ff_hot --at temp=-40 --out build/crossings/main_ff_m40 || status=1; \
	signoff sim $(EXTRA) $(CROSS_EXTRA) --corner ss_cold --at temp=125 --out build/crossings/extra_ss_125 || status=1; \
	signoff sim $(EXTRA) $(CROSS_EXTRA) --corner ff_hot --at temp=-40 --out build/crossings/extra_ff_m40 || status=1; \
	signoff sim $(EXTRA) por_mc --corner ss_cold --at temp=125 --samples 16 --out build/crossings/por_ss_125 || status=1; \
	signoff sim $(EXTRA) por_mc --corner ff_hot --at temp=-40 --samples 16 --out build/crossings/por_ff_m40 || status=1; \
	exit $$status

# trip after a change of temperature with the offset code held (8 samples, ss and ff)
drift: rtl layout
	signoff sim $(EXTRA) cal_drift --corner ss_cold,ff_hot --samples 8

# The configurations run side by side, with their run counts set so that about as many
# simulations run at once as there are cores: 24 calibration runs on 8 cores took 1.5 times the
# CPU of each run that 8 took, so a run of every configuration at full width lost a third of the
# machine. The models configuration holds the longest chain (its planted faults start only after
# its rows) and runs 7 at a time. bm_comp, bm_div, bm_out and the macro have three long
# whole-circuit runs each and run them one at a time at normal priority (at the lower priority
# bm_comp's trip runs and the macro's sim runs passed signoff's 30-minute time-out). bm_calsw and
# bm_dac, with 60 calibration runs each, run 4 at a time at a lower priority and fill the cores
# that the models configuration leaves idle; bm_ref and bm_por take seconds. Each log is printed
# once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The run record names the run in the README and the datasheet.
RUN_KIND ?= local

signoff: rtl layout
	@mkdir -p build/logs build/signoff; \
	printf 'kind %s\ndate %s\nstart %s\ncommit %s\n' "$(RUN_KIND)" "$$(date -u +%Y-%m-%d)" \
	  "$$(date +%s)" "$$(git describe --always --dirty 2>/dev/null || echo outside-git)" \
	  > build/signoff/run.txt; \
	pids=""; \
	for config in $(CONFIGS); do \
	  case $$config in \
	    */blurail_monitor.toml) priority=0 width=7;; \
	    */bm_calsw.toml|*/bm_dac.toml) priority=10 width=4;; \
	    */bm_ref.toml|*/bm_por.toml) priority=10 width=1;; \
	    *) priority=0 width=1;; \
	  esac; \
	  nice -n $$priority signoff run -j $$width $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config =="; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# drawn core: Magic scripts into build/layout, then signoff's DRC and LVS, then the extracted rows
DRAWN := bm_ref bm_div bm_calsw bm_comp bm_dac bm_por bm_out
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds) build/layout/blurail_monitor.gds

# the newer block scripts share their drawing procedures
$(patsubst %,build/layout/%.gds,bm_div bm_calsw bm_por bm_out): layout/draw.tcl

# the top level places the seven block GDS as they were written
build/layout/blurail_monitor.gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# each drawn block's configuration, then the macro's
CHECKED := $(DRAWN) blurail_monitor_top

lvs: layout
	@status=0; for cell in $(CHECKED); do \
	  signoff run signoff/$$cell.toml --only drc,lvs || status=1; done; exit $$status

pex: layout rtl
	@status=0; for cell in $(CHECKED); do \
	  signoff run signoff/$$cell.toml --only pex,spec || status=1; done; exit $$status

# routed sequencer, the stock ORFS flow into build/flow
FLOW_RESULTS := build/flow/results/sky130hd/bm_seq/base

flow:
	$(PYTHON) flow/run.py build/flow

$(FLOW_RESULTS)/6_final.v:
	$(PYTHON) flow/run.py build/flow

# Routed netlist in the Icarus bench, and the d_cosim image of bench/seq_cosim_gate.spice.
# GATE_SDF=slow or fast annotates that corner's delays from the flow's SDF files.
# The kit's models want UNIT_DELAY defined (empty is no delay). The roots are named with -s,
# because the kit's bleeder cell does not elaborate with its specify block.
SC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_MODELS := $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v
GATE_SDF ?=
GATE_TIMING := $(if $(GATE_SDF),-gspecify -ginterconnect -Tmax \
  -DSDF_FILE='"$(FLOW_RESULTS)/6_final_$(GATE_SDF).sdf"' -s tb_bm_seq_sdf bench/tb_bm_seq_sdf.v,-DFUNCTIONAL)

gate: $(FLOW_RESULTS)/6_final.v
	mkdir -p build/gate
	iverilog -g2012 -DUNIT_DELAY= -DFUNCTIONAL -s bm_seq -o build/gate/bm_seq.vvp \
	  $(GATE_MODELS) $< > build/gate/cosim_compile.log 2>&1 || { cat build/gate/cosim_compile.log; exit 1; }
	iverilog -g2012 -DUNIT_DELAY= -s tb_bm_seq -o build/gate/tb_bm_seq.vvp \
	  $(GATE_MODELS) $< bench/tb_bm_seq.sv $(GATE_TIMING) > build/gate/compile.log 2>&1 || { cat build/gate/compile.log; exit 1; }
	vvp -n build/gate/tb_bm_seq.vvp > build/gate/tb_bm_seq.log
	@grep -E "^(FAIL|SDF ERROR|failures|reset_unknowns)" build/gate/tb_bm_seq.log
	@grep -qx "failures = 0" build/gate/tb_bm_seq.log && grep -qx "reset_unknowns = 0" build/gate/tb_bm_seq.log

# block runs, fits, agreement with the transistors and the 2000-part yield, at tt
model: rtl layout
	signoff sim $(CONFIG) model --corner tt --out build/model
	@echo "== fitted parameters (build/model/spec/model/tt/fits.txt) =="
	@cat build/model/spec/model/tt/fits.txt
	@echo "== figures and their sources (build/model/spec/model/tt/summary.txt) =="
	@cat build/model/spec/model/tt/summary.txt

# Datasheet and its plots in doc/, from the run in build/signoff. A missing run is made first,
# and a run that fails still gets its datasheet, because the datasheet lists the misses.
VALUES := build/signoff/blurail_monitor/spec/values.csv

datasheet:
	@test -f $(VALUES) || $(MAKE) signoff || test -f $(VALUES)
	$(PYTHON) doc/make_datasheet.py build/signoff

clean:
	rm -rf build
