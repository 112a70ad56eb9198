# stackcap: make runs the converter at tt and plots it; make test is what CI runs.

SIGNOFF  ?= signoff
CONFIG   := signoff/stackcap.toml
CORNER   ?= tt
BUILD    := build
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk

RTL := rtl/stackcap_ctrl.sv rtl/stackcap_cosim.sv
MODEL := model/stackcap_model.sv model/stackcap_macro.sv model/model_bench.sv

.PHONY: all rtl routed unit logic model converter wake powerdown quiescent comparator nonoverlap devices layout signoff test clean

all: converter $(BUILD)/plots/converter_tt.png

# controller
rtl: $(BUILD)/ctrl/ctrl.vvp
$(BUILD)/ctrl/ctrl.vvp: $(RTL)
	mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -o $@ $(RTL)

# The core through the stock OpenROAD flow, once: the flow bench times this result and the replays run it
routed: $(BUILD)/flow/sources.sha256
$(BUILD)/flow/sources.sha256: $(shell cat flow/sources)
	bash flow/route.sh

logic: rtl
	bash tb/run.sh

# real-number model of the macro with its scenario bench
model: $(BUILD)/model/model.vvp
$(BUILD)/model/model.vvp: rtl/stackcap_ctrl.sv $(MODEL) benches/model_sim.py
	python3 benches/model_sim.py --build $(BUILD)/model

# benches, one corner at a time while designing
converter wake powerdown quiescent comparator nonoverlap devices: rtl routed layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@

$(BUILD)/plots/converter_tt.png: doc/plot_converter.py
	mkdir -p $(BUILD)/plots
	python3 doc/plot_converter.py $(BUILD)/sim/converter/spec/converter/tt/run.raw $@

# drawn cells
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := cell_s3 nonoverlap phase_buffer_s3

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)
$(BUILD)/layout/nonoverlap.gds $(BUILD)/layout/phase_buffer_s3.gds: layout/row.tcl
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)
	$(MAGIC) $< > $(BUILD)/layout_$*.log 2>&1 && test -s $@ || (tail -20 $(BUILD)/layout_$*.log; false)

unit:
	python3 -m pytest -q tests

# Both configurations run even when the first fails, and make fails if either did.
signoff: rtl routed layout
	status=0; \
	$(SIGNOFF) run signoff/stackcap_s3.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: rtl routed unit signoff

clean:
	rm -rf $(BUILD)
