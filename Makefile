SHELL := /bin/bash
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
BUILD := build

.PHONY: all cosim demo test thresholds clean

all: cosim

# LOGIC FOR D_COSIM
# Icarus serves the logic's own bench, Verilator the whole-macro transients.
cosim: $(BUILD)/ctrl/kakvec_ctrl_cosim.vvp $(BUILD)/ctrl/kakvec_ctrl_cosim.so

$(BUILD)/ctrl/kakvec_ctrl_cosim.vvp: rtl/kakvec_ctrl.sv rtl/kakvec_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s kakvec_ctrl_cosim rtl/kakvec_ctrl_cosim.sv rtl/kakvec_ctrl.sv

# vlnggen names its output after the last .v file, so a .sv source leaves a bare ".so".
$(BUILD)/ctrl/kakvec_ctrl_cosim.so: rtl/kakvec_ctrl.sv rtl/kakvec_ctrl_cosim.sv
	rm -rf $(BUILD)/ctrl/verilator
	mkdir -p $(BUILD)/ctrl/verilator
	cd $(BUILD)/ctrl/verilator && ngspice vlnggen $(CURDIR)/rtl/kakvec_ctrl_cosim.sv $(CURDIR)/rtl/kakvec_ctrl.sv
	mv $(BUILD)/ctrl/verilator/.so $@

# MAIN JOB
demo: cosim
	signoff sim signoff/kakvec.toml top_78k --corner tt > $(BUILD)/demo.log
	tr ',' '\n' < $(BUILD)/demo.log | sed -n 's/^ *\(top_78k tt: \)*\(i_mv\|q_mv\|mag_mv\|phase_deg\|mag_err_db\|phase_err_deg\)=/\2 = /p'

# TESTS
test: cosim
	python3 ip/gen_core.py | diff -q - ip/kakvec_core.spice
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

clean:
	rm -rf $(BUILD)
