CONFIG := signoff/moorc.toml
CONFIGS := signoff/ota_ab.toml signoff/integ1.toml signoff/integ2.toml signoff/testcaps.toml signoff/comparator.toml \
           signoff/clockgen.toml signoff/bias.toml $(CONFIG)
BLOCK_BENCHES := integ1_step integ1_cds ota1_loop ota2_loop refs_loop bias_startup vref_first clockgen_timing
WHOLE_BENCHES := modulator testmode testmode_gain

.PHONY: typ corners mc crossings model logic testmode datasheet core pytest signoff test

typ: core
	signoff sim $(CONFIG) modulator --corner tt

corners: core
	signoff sim $(CONFIG) $(WHOLE_BENCHES) $(BLOCK_BENCHES) integ1_charge integ1_trim pattern_tester --samples 0

mc: core
	signoff sim $(CONFIG) integ1_charge
	signoff sim $(CONFIG) integ1_pattern --corner tt --samples 20

core: build/extracted/integ1.merged.spice build/extracted/integ2.merged.spice build/extracted/ota_ab.merged.spice \
      build/extracted/testcaps.merged.spice build/extracted/comparator.merged.spice \
      build/extracted/clockgen.merged.spice build/extracted/bias.merged.spice

# Magic's extraction holds every finger as a device of its own; the benches simulate the merged netlists
build/extracted/%.merged.spice: build/layout/%.gds
	signoff extract signoff/$*.toml $*
	python3 -m moorc.fingers build/extracted/$*.spice $@

build/layout/ota_ab.gds: layout/ota_ab.py layout/draw.py
	python3 layout/ota_ab.py $@

# integ1 draws the ota as its own subcell through ota_ab.build
build/layout/integ1.gds: layout/integ1.py layout/draw.py layout/ota_ab.py
	python3 layout/integ1.py $@

# integ2 draws the ota as its own subcell too
build/layout/integ2.gds: layout/integ2.py layout/draw.py layout/ota_ab.py
	python3 layout/integ2.py $@

build/layout/testcaps.gds: layout/testcaps.py layout/draw.py
	python3 layout/testcaps.py $@

build/layout/comparator.gds: layout/comparator.py layout/draw.py
	python3 layout/comparator.py $@

build/layout/clockgen.gds: layout/clockgen.py layout/draw.py
	python3 layout/clockgen.py $@

# the bias draws its resistors with the OTA's resistor
build/layout/bias.gds: layout/bias.py layout/draw.py layout/ota_ab.py
	python3 layout/bias.py $@

doc/%_layout.png: build/layout/%.gds layout/picture.py
	python3 layout/picture.py $< $@

CROSSINGS := ss_cold_high ff_hot_low ss_cold_passive_low ff_hot_passive_high
CROSSING_BENCHES := ota1_loop ota2_loop integ1_step integ1_charge bias_startup refs_loop clockgen_timing comparator_decide

crossings: core
	for corner in $(CROSSINGS); do \
	  signoff sim tb/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

# the model at every corner: characterisation, ratio grid through the decimator, check against the transistors
model: core
	signoff sim $(CONFIG) model pattern_tester --samples 0

# the decimator: its bench around the model and reset test, then the stock OpenROAD flow and the timing of the
# routed block
logic:
	signoff sim $(CONFIG) logic_bench logic_flow

TESTMODE_BENCHES := testmode testmode_gain model
TESTMODE_RUN := build/signoff/moorc.testmode
SIGNOFF_RUN := build/signoff/moorc

# the tester reads at 1.8 V and 27 C, which is the tt corner
testmode: core
	signoff sim $(CONFIG) $(TESTMODE_BENCHES) --corner tt --out $(TESTMODE_RUN)
	python3 -m moorc.tester $(TESTMODE_RUN)/spec --config $(CONFIG) -o doc/tester_procedure.md \
	  --command "signoff sim $(CONFIG) $(TESTMODE_BENCHES) --corner tt --out $(TESTMODE_RUN)"

# The sign-off runs only when its report is missing. A failed sign-off still leaves a report, and the datasheet
# prints its verdict.
datasheet: core doc/integ1_layout.png
	test -f $(SIGNOFF_RUN)/report.json || signoff run $(CONFIG) || test -f $(SIGNOFF_RUN)/report.json
	python3 -m moorc.datasheet $(SIGNOFF_RUN) --config $(CONFIG) --doc doc --command "make datasheet"

pytest:
	python3 -m pytest -q tests

# every configuration runs, and the target fails if any of them did
signoff: core
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff
