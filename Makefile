CONFIG := signoff/moorc.toml
CONFIGS := signoff/ota_ab.toml signoff/integ1.toml $(CONFIG)
BLOCK_BENCHES := integ1_step integ1_cds ota1_loop ota2_loop bias_startup clockgen_timing
WHOLE_BENCHES := modulator testmode testmode_gain

.PHONY: typ corners mc crossings testmode core pytest signoff test

typ: core
	signoff sim $(CONFIG) modulator --corner tt

corners: core
	signoff sim $(CONFIG) $(WHOLE_BENCHES) $(BLOCK_BENCHES) integ1_charge integ1_trim integ1_pattern --samples 0

mc: core
	signoff sim $(CONFIG) integ1_charge
	signoff sim $(CONFIG) integ1_pattern --corner tt --samples 20

core: build/extracted/integ1.merged.spice build/extracted/ota_ab.merged.spice

# Magic's extraction holds every finger as a device of its own; the benches simulate the merged netlists
build/extracted/%.merged.spice: build/layout/%.gds
	signoff extract signoff/$*.toml $*
	python3 -m moorc.fingers build/extracted/$*.spice $@

build/layout/ota_ab.gds: layout/ota_ab.py
	python3 layout/ota_ab.py $@

build/layout/integ1.gds: layout/integ1.py layout/ota_ab.py
	python3 layout/integ1.py $@

doc/integ1_layout.png: build/layout/integ1.gds layout/picture.py
	python3 layout/picture.py $< $@

CROSSINGS := ss_cold_high ff_hot_low ss_cold_passive_low ff_hot_passive_high
CROSSING_BENCHES := ota1_loop ota2_loop integ1_step integ1_charge bias_startup clockgen_timing comparator_decide

crossings: core
	for corner in $(CROSSINGS); do \
	  signoff sim tb/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

testmode: core
	signoff sim $(CONFIG) testmode testmode_gain --corner tt

pytest:
	python3 -m pytest -q tests

# every configuration runs, and the target fails if any of them did
signoff: core
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff
