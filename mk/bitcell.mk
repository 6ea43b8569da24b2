# Bitcell benches: the open-loop copy of bitcell8t that the hold_snm bench sweeps
# (meas/openloop.py cuts the core inverters' gates from the loop; every device
# keeps its name and size, so each keeps its own mismatch draw).
.PHONY: bench-netlists

bench-netlists: cells $(BUILD)/bench/bitcell8t_open.spice

$(BUILD)/bench/bitcell8t_open.spice: $(XSCHEM_OUT)/bitcell8t.spice meas/openloop.py
	@mkdir -p $(BUILD)/bench
	$(PYTHON) -m meas.openloop $< $@
