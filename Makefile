SHELL := /bin/bash
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
BUILD := build

.PHONY: all logic layout pex layout-png demo test thresholds copy-sigma follower sweep clean

all: logic layout pex

# LOGIC
# The gate netlist runs the whole-macro benches as XSPICE cells. The Icarus build
# serves ctrl_cosim.sp through d_cosim.
logic: $(BUILD)/ctrl/kakvec_ctrl.spice $(BUILD)/ctrl/kakvec_ctrl_cosim.vvp

# Constant nets and cells outside gates.inc stop the build.
$(BUILD)/ctrl/kakvec_ctrl.spice: rtl/kakvec_ctrl.sv rtl/kakvec_ctrl_gates.ys benches/gates.il benches/gates.inc
	mkdir -p $(@D)
	rm -f $@
	yosys -q -l $(BUILD)/ctrl/yosys.log rtl/kakvec_ctrl_gates.ys
	! grep -wq 'const0\|const1' $@.tmp || { echo "kakvec_ctrl: constant nets in the gate netlist"; exit 1; }
	awk '/^X/ { print $$NF }' $@.tmp | sort -u > $(BUILD)/ctrl/cells.txt
	sed -n 's/^\.subckt \([^ ]*\).*/\1/p' benches/gates.inc | sort -u | comm -23 $(BUILD)/ctrl/cells.txt - > $(BUILD)/ctrl/missing.txt
	[ ! -s $(BUILD)/ctrl/missing.txt ] || { echo "kakvec_ctrl: cells missing from gates.inc:"; cat $(BUILD)/ctrl/missing.txt; exit 1; }
	grep -q '^\.SUBCKT kakvec_ctrl ' $@.tmp
	mv $@.tmp $@

$(BUILD)/ctrl/kakvec_ctrl_cosim.vvp: rtl/kakvec_ctrl.sv rtl/kakvec_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s kakvec_ctrl_cosim rtl/kakvec_ctrl_cosim.sv rtl/kakvec_ctrl.sv

# LAYOUT
# The core's Magic script writes its cells and GDS under build/layout. A Tcl error stops
# Magic before the GDS is written, which fails the target.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/kakvec_core.gds

$(BUILD)/layout/kakvec_core.gds: $(wildcard layout/*.tcl)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && KAKVEC_LAYOUT=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/kakvec_core.tcl) < /dev/null > magic.log 2>&1 || true
	test -s $@ || { tail -n 20 $(@D)/magic.log; echo "kakvec_core: no GDS written"; exit 1; }

# The whole-macro benches run Magic's extraction with fingers merged and small couplings
# grounded, which simulates about as fast as the schematic.
pex: $(BUILD)/pex/kakvec_core.spice

$(BUILD)/pex/kakvec_core.spice: $(BUILD)/layout/kakvec_core.gds layout/parasitics.py
	mkdir -p $(@D)
	signoff extract signoff/kakvec_core.toml kakvec_core > $(@D)/extract.log
	python3 layout/parasitics.py $(BUILD)/extracted/kakvec_core.spice $@

# The committed picture of the layout is made here.
layout-png: $(BUILD)/layout/kakvec_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/kakvec_core_layout.png 600

# MAIN JOB
demo: logic
	signoff sim signoff/kakvec.toml top_78k --corner tt > $(BUILD)/demo.log
	tr ',' '\n' < $(BUILD)/demo.log | sed -n 's/^ *\(top_78k tt: \)*\(i_mv\|q_mv\|mag_mv\|phase_deg\|mag_err_db\|phase_err_deg\)=/\2 = /p'

# TESTS
test: logic layout pex
	tclsh tests/follower_table.test
	tclsh tests/trim.test
	tclsh tests/measure.test
	tclsh tests/loops.test
	tclsh tests/flow.test
	tclsh tests/model.test
	tclsh tests/datasheet_table.test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# DEVICE THRESHOLDS
thresholds:
	mkdir -p $(BUILD)/thresholds
	for corner in "tt 27 1.8" "ss -20 1.62" "ff 85 1.98"; do \
	  set -- $$corner; \
	  { echo "* thresholds at $$1"; echo ".lib $(KIT) $$1"; echo ".temp $$2"; echo ".param vdd=$$3"; \
	    sed 1d benches/thresholds.sp; } > $(BUILD)/thresholds/$$1.sp; \
	  echo "== $$1 $$2 C $$3 V"; \
	  ngspice -b $(BUILD)/thresholds/$$1.sp 2>&1 | grep '\[vth\]'; \
	done

# SWEEPS OUTSIDE CI
# Device currents are probed by name, so these sweeps run the schematic core in a
# configuration of their own.
SWEEPS := $(BUILD)/sweeps/sweeps.toml

$(SWEEPS): signoff/kakvec.toml
	mkdir -p $(@D)
	{ echo 'include = "signoff/kakvec.limits.toml"'; \
	  echo '[library]'; \
	  grep '^cells = ' signoff/kakvec.toml; \
	  echo 'schematic = "ip/{cell}.spice"'; \
	  echo '[[bench]]'; echo 'name = "copy"'; echo 'deck = "benches/copy.sp"'; \
	  echo '[[bench]]'; echo 'name = "follower"'; echo 'deck = "benches/follower.sp"'; } > $@

copy-sigma: $(SWEEPS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(SWEEPS) copy --corner $$corner --samples 30 --out $(BUILD)/copy/$$corner | grep '^copy' || exit 1; \
	done

# The nominal part at every corner, then ten samples at tt, each at the three supplies and
# temperatures. A run with mismatch takes about a CPU-minute, so the samples at the other
# corners are asked for by name (FOLLOWER_SAMPLE_CORNERS="tt ss_cold ff_hot").
FOLLOWER_CORNERS ?= tt ss_cold ff_hot
FOLLOWER_SAMPLE_CORNERS ?= tt
FOLLOWER_AT := --at "temp=-20,27,85" --at "vdd=1.62,1.8,1.98"
SIM_JOBS ?= $(shell nproc)

follower: $(SWEEPS)
	for run in $(addsuffix :0,$(FOLLOWER_CORNERS)) $(addsuffix :10,$(FOLLOWER_SAMPLE_CORNERS)); do \
	  corner=$${run%:*}; samples=$${run#*:}; \
	  out=$(BUILD)/follower/$$corner/samples_$$samples; \
	  rm -rf $$out; mkdir -p $$out; \
	  signoff sim $(SWEEPS) follower --corner $$corner --samples $$samples $(FOLLOWER_AT) -j $(SIM_JOBS) \
	    --out $$out > $$out.log || exit 1; \
	  echo "== $$corner, $$samples samples"; \
	  tclsh benches/follower_table.tcl $$out/spec/follower || exit 1; \
	done

# SWEEPS ON THE EXTRACTED CORE
# The model sweep and the trim codes run on the reduced extraction of the core, as the
# whole-macro rows do, in a configuration of their own.
EXTRACTED_SWEEPS := $(BUILD)/sweeps/extracted.toml

$(EXTRACTED_SWEEPS): signoff/kakvec.toml
	mkdir -p $(@D)
	{ sed -n '/^include = /p; /^\[library\]/,/^schematic = /p; /^\[\[cell\]\]/,/^extracted = /p' signoff/kakvec.toml; \
	  echo '[[bench]]'; echo 'name = "model_sweep"'; echo 'command = "tclsh benches/model.tcl sweep"'; \
	  grep -m1 '^cell = ' signoff/kakvec.toml; \
	  echo '[[bench]]'; echo 'name = "trim_codes"'; echo 'deck = "benches/trim_codes.sp"'; } > $@

# The model takes its parameters at each corner from the same block simulations as the model
# bench and runs from 10 kHz to 2 MHz. A corner whose parameters or model runs fail keeps
# its table, with the failed rows, and fails the target at the end.
SWEEP_CORNERS ?= tt ss_cold ff_hot

sweep: pex $(EXTRACTED_SWEEPS)
	status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  out=$(BUILD)/sweep/$$corner; rm -rf $$out; \
	  signoff sim $(EXTRACTED_SWEEPS) model_sweep --corner $$corner --out $$out > $$out.log 2>&1 || status=1; \
	  table=$$out/spec/model_sweep/$$corner/sweep.txt; \
	  if [ -s $$table ]; then cp $$table $(BUILD)/sweep/$$corner.txt; \
	  else echo "0 failed no sweep table, see $$out.log" > $(BUILD)/sweep/$$corner.txt; status=1; fi; \
	  echo "== $$corner"; cat $(BUILD)/sweep/$$corner.txt; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# DATASHEET
# matplotlib is not among the machine's packages, so the plots run in a venv of their own.
# The lock-in plot also needs `make sweep` and a signoff run of signoff/kakvec.toml.
.PHONY: plots trim-codes datasheet-table

VENV := $(BUILD)/venv
TRIM_CORNERS := tt ss_cold ff_hot
DATASHEET_SPEC ?= $(BUILD)/signoff/kakvec/spec
DATASHEET_CORE_SPEC ?= $(BUILD)/signoff/kakvec_core/spec

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

# One signoff sim a corner, about five CPU-minutes each. The log is kept only when the run
# succeeds, so a failed corner runs again next time.
trim-codes: $(foreach corner,$(TRIM_CORNERS),$(BUILD)/trim_codes/$(corner).log)

$(BUILD)/trim_codes/%.log: benches/trim_codes.sp benches/macro.inc benches/selects.inc benches/fixture.inc \
  $(wildcard ip/*.spice) $(BUILD)/pex/kakvec_core.spice | $(EXTRACTED_SWEEPS)
	rm -rf $(BUILD)/trim_codes/$* $@
	signoff sim $(EXTRACTED_SWEEPS) trim_codes --corner $* --out $(BUILD)/trim_codes/$* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	mv $@.tmp $@

plots: $(VENV)/installed trim-codes
	$(VENV)/bin/python doc/plots.py lockin --sweep $(BUILD)/sweep --spec $(DATASHEET_SPEC) --out doc/lockin_error.png
	$(VENV)/bin/python doc/plots.py trim --runs $(BUILD)/trim_codes --out doc/trim_codes.png

# DATASHEET_RUN names the run in the table, for example "CI run of commit 550241d"
datasheet-table:
	test -n "$(DATASHEET_RUN)" || { echo "datasheet-table: DATASHEET_RUN is not set"; exit 1; }
	tclsh doc/datasheet_table.tcl doc/datasheet.md "$(DATASHEET_RUN)" \
	  signoff/kakvec.toml $(DATASHEET_SPEC)/table.md $(DATASHEET_SPEC)/values.csv \
	  signoff/kakvec_core.toml $(DATASHEET_CORE_SPEC)/table.md $(DATASHEET_CORE_SPEC)/values.csv
