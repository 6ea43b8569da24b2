# Keeper sizing (DR-8, DR-10, DR-25) and the 64-row bank's read path (DR-9); none in CI.
#   make keeper-sweep  UGDN of one LBL against the strength of each whole code
#                      (a factor kref on kbias's reference current, every leg
#                      of the code with it), each code at its band's top plus
#                      5 C, ff, 1.32 V (benches/keeper_sweep.sp); writes the
#                      table into doc/keeper-sweep.md and doc/keeper-sweep.png
#   make keeper-sweep-low  the drawn codes so at ff, 1.08 V; prints the figures
#   make keeper-share  each code's keeper current at LBL = VDD/2 with kbias,
#                      against one read stack's (benches/keeper_sweep_share.sp),
#                      ff, 1.32 V at the band temperatures and tt at -40 C;
#                      prints the figures
#   make bank60        one read path with eight LBL pull-downs and 60 fF of GBL
#                      at ss_hot (benches/bank60.sp); prints the delays
# These benches are not rows of the specification, so their stanzas stand in a
# configuration written here, build/keeper/keeper.toml, that includes the
# project's own; its runs land in build/keeper/.

KEEPER_OUT   := $(BUILD)/keeper
KEEPER_CFG   := $(KEEPER_OUT)/keeper.toml
KEEPER_SWEPT := $(KEEPER_OUT)/kbias_swept.spice
SWEEP_TEMPS  := 5,50,90,125
# factors on the reference current a code: each code's bracket of 150 mV
SWEEP_KREF0  := 0.1,0.2,1
SWEEP_KREF1  := 0.4,0.5,1
SWEEP_KREF2  := 0.8,1,1.2
SWEEP_KREF3  := 0.9,1,1.1
# two ngspice runs at a time, one thread each (the machine's budget)
KEEPER_JOBS  := 2

.PHONY: keeper-sweep keeper-sweep-low keeper-share bank60

$(KEEPER_CFG): mk/keeper.mk
	@mkdir -p $(KEEPER_OUT)
	@printf '%s\n' \
	  '# Written by mk/keeper.mk: the keeper-sizing and bank benches, outside CI.' \
	  'include = "signoff/swakeep.toml"' \
	  'name = "swakeep-keeper"' \
	  '[[bench]]' \
	  'name = "keeper_sweep"' \
	  'deck = "benches/keeper_sweep.sp"' \
	  'post = "python3 -m meas.keeper_sweep post"' \
	  '[[bench]]' \
	  'name = "keeper_share"' \
	  'deck = "benches/keeper_sweep_share.sp"' \
	  '[[bench]]' \
	  'name = "bank60"' \
	  'deck = "benches/bank60.sp"' >$@
	signoff validate $@

# kbias's own netlist with MNR's length divided by {kref}: a factor on the
# reference current, and so on every leg of a code together
$(KEEPER_SWEPT): $(XSCHEM_OUT)/kbias.spice mk/keeper.mk
	@mkdir -p $(KEEPER_OUT)
	sed -e 's/^\.subckt kbias /.subckt kbias_swept /' \
	    -e '/^XMNR /s/ l=\([0-9.]*u\) / l={\1\/kref} /' $< >$@.tmp
	@test "$$(grep -c '^XMNR .* l={[0-9.]*u/kref} ' $@.tmp)" = 1 -a "$$(grep -c '^\.subckt kbias_swept ' $@.tmp)" = 1 \
	  || { echo "$@: kbias's reference MNR was not found in $<"; exit 1; }
	mv $@.tmp $@

# A code too weak to hold LBL has no UGDN there: its run fails and signoff
# says so, but the sweep goes on; the table then shows that point as none with
# the measurement's reason, and fails if any run left no point.
keeper-sweep: cells $(KEEPER_CFG) $(KEEPER_SWEPT) $(BUILD)/bench/vbp_load.spice
	signoff sim $(KEEPER_CFG) keeper_sweep --schematic --corner ff_hot --at band=0 --at temp=5 \
	  --at kref=$(SWEEP_KREF0) -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/sweep_code0 \
	  || echo "keeper-sweep: some runs have no UGDN; the table lists them"
	signoff sim $(KEEPER_CFG) keeper_sweep --schematic --corner ff_hot --at band=1 --at temp=50 \
	  --at kref=$(SWEEP_KREF1) -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/sweep_code1 \
	  || echo "keeper-sweep: some runs have no UGDN; the table lists them"
	signoff sim $(KEEPER_CFG) keeper_sweep --schematic --corner ff_hot --at band=2 --at temp=90 \
	  --at kref=$(SWEEP_KREF2) -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/sweep_code2 \
	  || echo "keeper-sweep: some runs have no UGDN; the table lists them"
	signoff sim $(KEEPER_CFG) keeper_sweep --schematic --corner ff_hot --at band=3 --at temp=125 \
	  --at kref=$(SWEEP_KREF3) -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/sweep_code3 \
	  || echo "keeper-sweep: some runs have no UGDN; the table lists them"
	$(PYTHON) -m meas.keeper_sweep table doc/keeper-sweep.md $(KEEPER_OUT)/keeper-sweep.dat \
	  $(KEEPER_OUT)/sweep_code0 $(KEEPER_OUT)/sweep_code1 $(KEEPER_OUT)/sweep_code2 $(KEEPER_OUT)/sweep_code3
	$(MAKE) gnuplot-installed
	gnuplot -e "data='$(KEEPER_OUT)/keeper-sweep.dat'; out='doc/keeper-sweep.png'" plot/keeper_sweep.gp

# the drawn codes (kref = 1) at ff, 1.08 V, each at its band's top plus 5 C; printed only
keeper-sweep-low: cells $(KEEPER_CFG) $(KEEPER_SWEPT) $(BUILD)/bench/vbp_load.spice
	for point in 0:5 1:50 2:90 3:125; do \
	  signoff sim $(KEEPER_CFG) keeper_sweep --schematic --corner ff_hot --at vdd=1.08 --at kref=1 \
	    --at band=$${point%%:*} --at temp=$${point##*:} --out $(KEEPER_OUT)/sweep_low_code$${point%%:*} || exit 1; \
	done

keeper-share: cells $(KEEPER_CFG)
	signoff sim $(KEEPER_CFG) keeper_share --corner ff_hot --at temp=$(SWEEP_TEMPS) \
	  -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/share_ff
	signoff sim $(KEEPER_CFG) keeper_share --corner tt --at temp=-40 \
	  -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/share_tt

bank60: cells $(KEEPER_CFG)
	signoff sim $(KEEPER_CFG) bank60 --corner ss_hot -j 1 --out $(KEEPER_OUT)/bank60
