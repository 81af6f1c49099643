CONFIG := signoff/drift_trim.toml
CORNER ?= typ
VIN ?=
TEMP ?=
SAMPLES ?= 20
PYTHON ?= python3

corner_typ := typ
corner_tt := typ
corner_slow := slow
corner_ss := slow
corner_fast := fast
corner_ff := fast
vin_typ := 3.3
vin_slow := 3.0
vin_fast := 3.6

signoff_corner = $(or $(corner_$(CORNER)),$(error CORNER is one of typ tt slow ss fast ff))
at = --at vdd=$(or $(VIN),$(vin_$(signoff_corner)))$(if $(TEMP), --at temp=$(TEMP))
out = build/sim/$(1)-$(signoff_corner)$(if $(VIN),-$(VIN))$(if $(TEMP),-$(TEMP)C)

.PHONY: all build test tran boot trim iq startup trim_drift park inrush full_load sequencer input_stage loop comparator soft_start enable_ramp late_vddl mc signoff clean core

all: build

build: build/cal_seq.vvp

build/cal_seq.vvp: logic/cal_seq.sv
	mkdir -p build
	iverilog -g2012 -s cal_seq_cosim -o $@ $<

build/cal_seq_tb.vvp: logic/cal_seq.sv logic/cal_seq_tb.sv
	mkdir -p build
	iverilog -g2012 -s cal_seq_tb -o $@ $^

test: build build/cal_seq_tb.vvp
	vvp -n build/cal_seq_tb.vvp
	$(PYTHON) -m pytest -q tests

boot trim iq startup trim_drift park inrush full_load sequencer input_stage loop comparator soft_start enable_ramp late_vddl: build
	signoff sim $(CONFIG) $@ --corner $(signoff_corner) $(at) --out $(call out,$@)

# the sign-off stops a 200-period run after 2 minutes, so the whole run takes a copy of the configuration
# with a longer limit
build/tran.toml: $(CONFIG)
	mkdir -p build
	sed '/^name = "tran"$$/,/^minutes/ s/^minutes = .*/minutes = 240/' $< > $@

tran: build build/tran.toml
	signoff sim build/tran.toml tran --corner $(signoff_corner) $(at) --out $(call out,tran)

mc: build
	signoff sim $(CONFIG) trim --corner $(signoff_corner) $(at) --samples $(SAMPLES) --out $(call out,mc)

core:
	mkdir -p build/core
	rm -f build/core/boot_switch.*
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/boot_switch.tcl < /dev/null > build/core/draw.log 2>&1
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl < /dev/null > build/core/extract.log 2>&1
	test -s build/core/boot_switch.gds && test -s build/core/boot_switch.spice

signoff: build core
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
