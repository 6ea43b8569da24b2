# UGDN of the colder codes under mismatch (DR-22), outside CI:
#   make ugdn-mismatch   codes 0, 1 and 2 each at its band's top plus 5 C (5, 50,
#                        90 C) at ff, 1.32 V, under the 20 fixed-seed samples of
#                        the ugdn_hot_mismatch rows, UGDNMM_JOBS runs at a
#                        time (2 unless given); prints
#                        per code signoff's figures of those rows: the worst
#                        sample and the mean minus 3 sigma
# Each code's runs land in build/ugdn_mismatch/code_C/, its signoff output in
# code_C.log. The rows' own limit, 120 mV, judges them; a code whose runs fail
# is printed with the reason and fails the target.
UGDNMM_OUT   := $(BUILD)/ugdn_mismatch
# code:temperature
UGDNMM_CODES := 0:5 1:50 2:90
UGDNMM_JOBS  ?= 2

.PHONY: ugdn-mismatch

ugdn-mismatch: all
	@mkdir -p $(UGDNMM_OUT)
	@status=0; \
	for pair in $(UGDNMM_CODES); do \
	  code=$${pair%%:*}; temp=$${pair##*:}; \
	  signoff sim signoff/swakeep.toml ugdn --corner ff_hot --at band=$$code --at temp=$$temp \
	    --samples 20 -j $(UGDNMM_JOBS) --out $(UGDNMM_OUT)/code_$$code >$(UGDNMM_OUT)/code_$$code.log 2>&1 || status=1; \
	done; \
	for pair in $(UGDNMM_CODES); do \
	  code=$${pair%%:*}; temp=$${pair##*:}; csv=$(UGDNMM_OUT)/code_$$code/spec/values.csv; \
	  worst=$$(sed -n 's/^ugdn_hot_mismatch,[^,]*,\([^,]*\),mV,.*/\1/p' $$csv 2>/dev/null); \
	  sigma=$$(sed -n 's/^ugdn_hot_mismatch_3sigma,[^,]*,\([^,]*\),mV,.*/\1/p' $$csv 2>/dev/null); \
	  if [ -n "$$worst" ] && [ -n "$$sigma" ]; then \
	    echo "code $$code at $$temp C: worst of 20 = $$worst mV, mean minus 3 sigma = $$sigma mV"; \
	  else \
	    echo "code $$code at $$temp C: no figures ($(UGDNMM_OUT)/code_$$code.log)"; status=1; \
	  fi; \
	done; \
	exit $$status
