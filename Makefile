SHELL := /bin/bash
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
BUILD := build

.PHONY: all logic layout pex layout-png demo test thresholds copy-sigma follower clean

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

clean:
	rm -rf $(BUILD)
