# Capture set-up and hold (outside CI): benches/capture.sp searched by
# bisection (meas/capture.py) for ADDR, WE and DIN at the access corner and
# the fast one, CAPTURE_JOBS runs at a time (one ngspice thread each).
#   make capture   writes build/capture/capture.toml (the project's
#                  configuration plus the capture bench, which no row judges)
#                  and build/capture/capture.txt (a line a case and corner)
CAPTURE_OUT     := $(BUILD)/capture
CAPTURE_CFG     := $(CAPTURE_OUT)/capture.toml
CAPTURE_CORNERS := ss_hot ff_hot
CAPTURE_JOBS    ?= 2

.PHONY: capture

$(CAPTURE_CFG): mk/capture.mk
	$(call bench_config,$@,swakeep-capture,capture,benches/capture.sp,mk/capture.mk)

capture: all $(CAPTURE_CFG)
	rm -rf $(CAPTURE_OUT)/runs
	$(PYTHON) -m meas.capture $(CAPTURE_CFG) $(CAPTURE_CORNERS:%=--corner %) --out $(CAPTURE_OUT)/runs -j $(CAPTURE_JOBS) \
	  >$(CAPTURE_OUT)/capture.txt.tmp
	mv $(CAPTURE_OUT)/capture.txt.tmp $(CAPTURE_OUT)/capture.txt
	grep -v '^ ' $(CAPTURE_OUT)/capture.txt
