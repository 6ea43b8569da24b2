# Datasheet plots (gnuplot, Debian's gnuplot-nox, installed here when missing)
# and the runs outside CI that only the datasheet uses.
#   make ugdn-temp        UGDN of every code from -40 to 130 C at ff, 1.32 V (ugdn bench)
#   make model-corners    the model bench at the five corners
#   make datasheet-plots  doc/read-cycle-tt.png from CI's typical march (CI_RUN),
#                         doc/ugdn-temp.png, doc/access-corners.png, doc/column-layout.png
CI_RUN        ?= $(BUILD)/signoff/swakeep
UGDN_TEMP_OUT := $(BUILD)/signoff/ugdn_temp
MODEL_OUT     ?= $(BUILD)/signoff/model_corners
UGDN_TEMPS    := -40,5,27,50,90,125,130
comma         := ,
CORNERS       := tt,ss_hot,ff_hot,sf_cold,fs_hot

.PHONY: gnuplot-installed ugdn-temp model-corners datasheet-plots

gnuplot-installed:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox; }

# A run with no UGDN (a keeper too weak to hold LBL, or a stopped run) fails
# signoff sim, and the table shows it as NaN with the reason beside it.
ugdn-temp: all
	signoff sim signoff/swakeep.toml ugdn --corner ff_hot --at temp=$(UGDN_TEMPS) --at band=0,1,2,3 \
	  --samples 0 -j 2 --out $(UGDN_TEMP_OUT) || echo "ugdn-temp: some runs have no UGDN; the table lists them"
	$(MAKE) $(UGDN_TEMP_OUT)/ugdn-temp.dat

# code temp_C ugdn_mV, from each run's post log
$(UGDN_TEMP_OUT)/ugdn-temp.dat: $(wildcard $(UGDN_TEMP_OUT)/spec/ugdn/*/run.sp)
	@test "$$(ls -d $(UGDN_TEMP_OUT)/spec/ugdn/ff_hot_band_*_temp_*/ 2>/dev/null | wc -l)" = 28 \
	  || { echo "$(UGDN_TEMP_OUT) does not hold the 28 runs of make ugdn-temp"; exit 1; }
	for run in $(UGDN_TEMP_OUT)/spec/ugdn/ff_hot_band_*_temp_*/; do \
	  name=$$(basename $$run); code=$${name#ff_hot_band_}; code=$${code%%.*}; temp=$${name##*_temp_}; \
	  value=$$(sed -n 's/^ugdn_mv = //p' $$run/post.log 2>/dev/null); \
	  why=$$( { grep -h 'ugdn_post:' $$run/post.log; grep -h 'Timestep too small' $$run/run.log; } 2>/dev/null | head -1); \
	  if [ -n "$$value" ]; then echo "$$code $$temp $$value"; else echo "$$code $$temp NaN  # $$why"; fi; \
	done | sort -n -k1 -k2 >$@.tmp
	mv $@.tmp $@

model-corners: all
	signoff sim signoff/swakeep.toml model --corner $(CORNERS) -j 2 --out $(MODEL_OUT)
	$(MAKE) $(MODEL_OUT)/access-corners.dat

# corner code model_ns transistors_ns: the model's access with each code (NaN
# where the model bench says the model has no read with it), the
# transistors' only at the corner's own code (NaN elsewhere), from each run's
# log and its header's band
$(MODEL_OUT)/access-corners.dat: $(wildcard $(MODEL_OUT)/spec/model/*/command.log)
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	  log=$(MODEL_OUT)/spec/model/$$corner/command.log; \
	  band=$$(sed -n 's/^\.param band=\([0-3]\)$$/\1/p' $(MODEL_OUT)/spec/model/$$corner/header.spice 2>/dev/null); \
	  trans=$$(sed -n 's/^t_access_transistors_ns = //p' $$log 2>/dev/null); \
	  [ -n "$$band" ] && [ -n "$$trans" ] || { echo "$$log: no model figures" >&2; exit 1; }; \
	  for code in 0 1 2 3; do \
	    model=$$(sed -n "s/^t_access$${code}_ns = //p" $$log); \
	    grep -q "^code $$code: no read" $$log && [ -z "$$model" ] && model=NaN; \
	    [ -n "$$model" ] || { echo "$$log: no t_access$${code}_ns" >&2; exit 1; }; \
	    if [ $$code = $$band ]; then echo "$$corner $$code $$model $$trans"; else echo "$$corner $$code $$model NaN"; fi; \
	  done; \
	done >$@.tmp
	mv $@.tmp $@

datasheet-plots: gnuplot-installed layout-png
	@test -s $(CI_RUN)/spec/march/tt/march.txt || { echo "no typical march in $(CI_RUN): run .ci/run or point CI_RUN at a run folder"; exit 1; }
	gnuplot -e "data='$(CI_RUN)/spec/march/tt/march.txt'; t0=409; t1=431; out='doc/read-cycle-tt.png'; \
	  heading='First read of the typical march (row 0, 0xAAAA), tt, extracted column'" plot/read_cycle.gp
	gnuplot -e "data='$(UGDN_TEMP_OUT)/ugdn-temp.dat'; out='doc/ugdn-temp.png'; \
	  heading='UGDN of each band code, ff, 1.32 V, extracted column (make ugdn-temp)'" plot/ugdn_temp.gp
	gnuplot -e "data='$(MODEL_OUT)/access-corners.dat'; out='doc/access-corners.png'; \
	  heading='Read access at the five corners: the model with each code, the transistors with the corner code'" plot/access_corners.gp
