# stackcap: make runs the converter at tt and plots it; make test is what CI runs.

SIGNOFF  ?= signoff
CONFIG   := signoff/stackcap.toml
CORNER   ?= tt
BUILD    := build
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk

RTL := rtl/stackcap_ctrl.sv rtl/stackcap_cosim.sv
MODEL := model/stackcap_model.sv model/stackcap_macro.sv model/model_bench.sv

.PHONY: all rtl synth routed unit logic model converter wake wake_powerdown powerdown quiescent comparator nonoverlap devices layout signoff test clean

all: converter

# controller
rtl: $(BUILD)/ctrl/ctrl.vvp
$(BUILD)/ctrl/ctrl.vvp: $(RTL)
	mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -o $@ $(RTL)

# The core synthesized for the transistor replays of its power
synth: $(BUILD)/ctrl/stackcap_core.v
$(BUILD)/ctrl/stackcap_core.v: rtl/stackcap_ctrl.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

# The core through the stock OpenROAD flow, once: the flow bench times this result
routed: $(BUILD)/flow/sources.sha256
$(BUILD)/flow/sources.sha256: $(shell cat flow/sources)
	bash flow/route.sh

logic: rtl
	bash tb/run.sh

# real-number model of the macro with its scenario bench
model: $(BUILD)/model/model.vvp
$(BUILD)/model/model.vvp: rtl/stackcap_ctrl.sv $(MODEL) benches/model_sim.py
	python3 benches/model_sim.py --build $(BUILD)/model

# benches, one corner at a time while designing, each corner in its own folder
RUN = $(BUILD)/sim/$@/$(CORNER)

powerdown quiescent comparator nonoverlap devices wake_powerdown: rtl synth layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(RUN)

# The plot is made even when a row misses, and make still fails with the bench's status.
converter wake: rtl synth layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(RUN) || status=$$?; \
	python3 doc/plot_converter.py $(RUN)/spec/$@/$(CORNER)/run.raw $(RUN)/$@_$(CORNER).png || status=1; \
	exit $$status

# transistor records outside CI, each in its own run folder
# signoff sim still holds these runs to the rows written for 200 uA and a loaded wake, so make reports an error
# when one of those misses. At 20 uA phase 0 rises only about every 28 clocks, and the regulated start's first
# fires lift VOUT by about 40 mV, which the load takes 2 us to draw down. The efficiency window can therefore
# start as late as 2.4 us and close as late as 6.3 us, and the stop of 8 us is only a limit.
.PHONY: converter_20u wake_noload
converter_20u: rtl synth layout
	STACKCAP_LOAD_OHM=30e3 STACKCAP_STOP=8e-6 \
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER) --out $(RUN)

wake_noload: rtl synth layout
	STACKCAP_LOAD_OHM=0 STACKCAP_STOP=12e-6 \
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --out $(RUN)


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
signoff: rtl synth routed layout
	status=0; \
	$(SIGNOFF) run signoff/stackcap_s3.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: rtl synth routed unit signoff

clean:
	rm -rf $(BUILD)
