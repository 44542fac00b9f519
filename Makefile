CONFIG := signoff/moorc.toml
BLOCK_BENCHES := integ1_step integ1_cds ota1_loop ota2_loop bias_startup clockgen_timing
WHOLE_BENCHES := modulator testmode testmode_gain

.PHONY: typ corners mc testmode pytest signoff test

typ:
	signoff sim $(CONFIG) modulator --corner tt

corners:
	signoff sim $(CONFIG) $(WHOLE_BENCHES) $(BLOCK_BENCHES) integ1_charge --samples 0

mc:
	signoff sim $(CONFIG) integ1_charge

testmode:
	signoff sim $(CONFIG) testmode testmode_gain --corner tt

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff
