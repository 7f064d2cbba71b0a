# ------------------------------------------------------------------------------
# Makefile   Tables, simulations, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC_RC := sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizing budget sim layout extracted views integrate plots curves test check crossings switch-record offset300 sleep-sine128 power-curve clean

all: sizing budget

# generated tables, committed beside their generators
tables:
	$(PYTHON) -m crosh.sizing.gmid
	$(PYTHON) -m crosh.sizing.switch_table

# operating points expected from the tables
sizing:
	$(PYTHON) -m crosh.sizing.core
	$(PYTHON) -m crosh.sizing.bootsw

budget:
	$(PYTHON) -m crosh.budget --corner tt
	$(PYTHON) -m crosh.budget --corner ss_hot

sim: layout extracted
	$(SIGNOFF) sim signoff/crosh.toml sine --corner tt
	$(SIGNOFF) sim signoff/crosh.toml iq_sine --corner tt

# drawn blocks, each from the kit's device generators and its own script, then
# the two macros, which place the blocks' own cells
BLOCKS := crosh_core crosh_bootsw crosh_bias crosh_clkgen
TOPS   := crosh_th crosh_iq
GDS    := $(BLOCKS:%=build/gds/%.gds)

layout: $(GDS) $(TOPS:%=build/gds/%.gds)

$(GDS): build/gds/%.gds: layout/%.py layout/drawing.py layout/crosh_devices.tcl spice/%.spice
	$(PYTHON) layout/$*.py --build build/layout/$* --gds $@

$(TOPS:%=build/gds/%.gds): build/gds/%.gds: layout/%.py layout/drawing.py spice/%.spice $(GDS)
	$(PYTHON) layout/$*.py --gds $@

# Magic's extraction of each block and each macro, with the kit's p-well
# junction added at every switch's bottom plate, then the macros' wiring
LEAF_NETLISTS := $(BLOCKS:%=build/extracted/%.spice)
LEAVES        := $(foreach block,$(BLOCKS),$(block)=spice/$(block).spice:build/extracted/$(block).spice)

extracted: build/extracted/crosh_bootsw_wells.spice $(TOPS:%=build/extracted/%.wiring)

$(LEAF_NETLISTS): build/extracted/%.spice: build/gds/%.gds spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*

build/extracted/crosh_bootsw_wells.spice: build/extracted/crosh_bootsw.spice layout/junctions.py
	$(PYTHON) layout/junctions.py $< build/gds/crosh_bootsw.wells $@

# A configuration that names an extracted netlist returns it from extract, so
# the macros' own configurations take theirs from the variable wells, which
# is emptied here.
build/extracted/crosh_th_wells.spice: build/gds/crosh_th.gds layout/junctions.py
	$(SIGNOFF) extract signoff/crosh_th.toml crosh_th -D wells=
	$(PYTHON) layout/junctions.py build/extracted/crosh_th.spice build/gds/crosh_bootsw.wells $@ \
		--bottom xswitch_p_bottom xswitch_n_bottom

# Magic leaves each trunk resistor's body as a net of its own, tied to neither
# terminal, so its capacitance is moved onto the resistor's two nets.
build/extracted/crosh_iq_wells.spice: build/gds/crosh_iq.gds layout/bodies.py layout/junctions.py
	$(SIGNOFF) extract signoff/crosh_iq.toml crosh_iq -D wells=
	$(PYTHON) layout/bodies.py build/extracted/crosh_iq.spice build/gds/crosh_iq.resistors \
		build/extracted/crosh_iq_bodies.spice
	$(PYTHON) layout/junctions.py build/extracted/crosh_iq_bodies.spice build/gds/crosh_bootsw.wells $@ \
		--bottom xswitch_pi_bottom xswitch_ni_bottom xswitch_pq_bottom xswitch_nq_bottom

build/extracted/%.wiring: build/extracted/%_wells.spice layout/wiring.py $(LEAF_NETLISTS)
	$(PYTHON) layout/wiring.py $< spice/$*.spice $(LEAVES) > $@ || { rm -f $@; exit 1; }
	cat $@

# LEF abstracts of the two macros, written by Magic from their GDS
views: $(TOPS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds spice/%.spice layout/views.tcl
	mkdir -p build/lef
	cd build/lef && CELL=$* GDS=../../$< SCHEMATIC=../../spice/$*.spice ABSTRACT=../../build/gds/$*.abstract \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(MAGIC_RC) ../../layout/views.tcl > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { echo "views: no $@"; exit 1; }

# each macro placed, powered and routed by the stock flow, in two orientations
FLOW_HOME ?= /opt/orfs/flow
PLATFORM  := $(FLOW_HOME)/platforms/sky130hd
ORIENTS   := R0 MY

integrate: views
	@for macro in $(TOPS); do for orient in $(ORIENTS); do \
		folder=build/integrate/$$macro.$$orient; mkdir -p $$folder; \
		PLATFORM=$(PLATFORM) MACRO=$$macro LEF=build/lef/$$macro.lef ORIENT=$$orient OUT=$$folder \
			openroad -no_init -exit layout/integrate.tcl > $$folder/log 2>&1; status=$$?; \
		grep "^integrate " $$folder/log; \
		[ $$status -eq 0 ] || { echo "integrate: $$macro $$orient failed, see $$folder/log"; exit 1; }; \
	done; done

# spectrum, step and noise plots of the last sign-off run at tt, and the drawn blocks
plots: layout
	$(PYTHON) -m crosh.plots spectrum build/signoff/crosh/spec/sine/tt/held.txt doc/sine_spectrum_tt.png --title "tt, crosh_th macro extracted"
	$(PYTHON) -m crosh.plots step build/signoff/crosh/spec/step/tt/step.txt doc/step_response_tt.png --title "tt, crosh_th macro extracted"
	$(PYTHON) -m crosh.plots noise build/signoff/crosh/spec/noise/tt/density.txt doc/noise_density_tt.png --title "tt, leaf blocks extracted"
	for block in $(BLOCKS); do $(PYTHON) layout/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done
	for macro in $(TOPS); do $(PYTHON) layout/plot_layout.py build/gds/$$macro.gds doc/$${macro}_layout.png \
		--abstract build/gds/$$macro.abstract || exit 1; done

# model curves at tt and at ff, the corner of the lowest transistor SFDR
MODEL_RUN := build/signoff/crosh.sim.model/spec/model
curves: layout extracted
	mkdir -p build/curves
	$(SIGNOFF) sim signoff/crosh.toml model --corner tt
	cp $(MODEL_RUN)/tt/model.json build/curves/tt.json
	$(SIGNOFF) sim signoff/crosh.toml model --corner ff
	cp $(MODEL_RUN)/ff/model.json build/curves/ff.json
	$(PYTHON) -m crosh.model curves build/curves/tt.json build/curves/ff.json --out doc

# power against sample rate at tt from the power model's bench, titled with
# the commit that it ran on
POWER_RUN := build/signoff/crosh.sim.sleep_model/spec/sleep_model/tt
power-curve: layout extracted
	$(SIGNOFF) sim signoff/crosh.toml sleep_model --corner tt
	$(PYTHON) -m crosh.power curve $(POWER_RUN)/power.json --out doc/power_sample_rate.png \
		--run "commit $$(git rev-parse --short HEAD)"

# the integration test reads the LEF abstracts
test: views
	$(PYTHON) -m pytest -q tests

# sign-off fails the target on SIGNOFF FAIL or ERROR
check: test sizing budget layout extracted views integrate
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; status=$$?; \
		$(PYTHON) -m crosh.runtimes build/signoff/$$(basename $$config .toml) || exit 1; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# records made outside CI, by hand-run targets
crossings: layout extracted
	$(SIGNOFF) run crossings/crossings.toml; status=$$?; \
	cp build/signoff/crossings/spec/table.md build/crossings_table.md; exit $$status

switch-record: layout extracted
	$(SIGNOFF) run crossings/switch.toml; status=$$?; \
	cp build/signoff/switch/spec/values.csv build/switch_record.csv; exit $$status

sleep-sine128: layout extracted
	$(SIGNOFF) run crossings/sleep_sine128.toml; status=$$?; \
	cp build/signoff/sleep_sine128/spec/table.md build/sleep_sine128_table.md; exit $$status

offset300: layout extracted
	$(SIGNOFF) sim signoff/crosh.toml offset --corner tt --samples 300 | tee build/offset300.txt
	@grep -h "^offset_mv" build/signoff/crosh.sim.offset/spec/offset/*/run.log | \
		awk '{ n++; sum += $$3; squares += $$3 * $$3 } \
		END { if (n != 300) { print "offset300: " n " of 300 samples read"; exit 1 } \
		mean = sum / n; printf "samples %d  mean %.3f mV  sigma %.3f mV\n", n, mean, sqrt((squares - n * mean * mean) / (n - 1)) }' \
		| tee -a build/offset300.txt

clean:
	rm -rf build
