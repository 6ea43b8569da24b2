# UGDN of the colder codes under mismatch (DR-22), outside CI:
#   make ugdn-mismatch   codes 0, 1 and 2 each at its band's top plus 5 C (5, 50,
#                        90 C) at ff, 1.32 V, under the 20 fixed-seed samples of
#                        the ugdn_hot_mismatch rows, UGDNMM_JOBS runs at a
#                        time (2 unless given); prints
#                        per code signoff's figures of those rows: the worst
#                        sample and the mean minus 3 sigma
#   make ugdn-mismatch-table  the same figures from the runs already made
# Each code's runs land in build/ugdn_mismatch/code_C/, its signoff output in
# code_C.log. The rows' own limit, 120 mV, judges them; a code whose runs fail
# is printed with the reason and fails the target.
UGDNMM_OUT   := $(BUILD)/ugdn_mismatch
# code:temperature
UGDNMM_CODES := 0:5 1:50 2:90
UGDNMM_JOBS  ?= 2

.PHONY: ugdn-mismatch ugdn-mismatch-table

ugdn-mismatch: all
	@mkdir -p $(UGDNMM_OUT)
	@status=0; \
	for pair in $(UGDNMM_CODES); do \
	  code=$${pair%%:*}; temp=$${pair##*:}; \
	  signoff sim signoff/swakeep.toml ugdn --corner ff_hot --at band=$$code --at temp=$$temp \
	    --samples 20 -j $(UGDNMM_JOBS) --out $(UGDNMM_OUT)/code_$$code >$(UGDNMM_OUT)/code_$$code.log 2>&1 || status=1; \
	done; \
	$(MAKE) --no-print-directory ugdn-mismatch-table || status=1; \
	exit $$status

# The figures from the runs' values.csv (its "where" field is quoted and holds
# commas): the least sample, and the lower of the 3sigma row's two values (the
# mean minus 3 sigma). A code with no such rows fails the target.
ugdn-mismatch-table:
	@status=0; \
	for pair in $(UGDNMM_CODES); do \
	  code=$${pair%%:*}; temp=$${pair##*:}; \
	  $(PYTHON) -c 'import csv, sys; rows = list(csv.reader(open(sys.argv[1]))); \
	    worst = [float(r[2]) for r in rows if r[0] == "ugdn_hot_mismatch"]; \
	    low = [float(r[2]) for r in rows if r[0] == "ugdn_hot_mismatch_3sigma"]; \
	    ok = len(worst) == 20 and len(low) == 2; \
	    print(f"code {sys.argv[2]} at {sys.argv[3]} C: worst of 20 = {min(worst):.2f} mV, mean minus 3 sigma = {min(low):.2f} mV" if ok \
	          else f"code {sys.argv[2]} at {sys.argv[3]} C: {len(worst)} samples and {len(low)} 3sigma values in {sys.argv[1]}"); \
	    sys.exit(0 if ok else 1)' $(UGDNMM_OUT)/code_$$code/spec/values.csv $$code $$temp || status=1; \
	done; \
	exit $$status
