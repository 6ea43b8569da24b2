# Keeper sizing (DR-8, DR-10) and the 64-row bank's read path (DR-9); none in CI.
#   make keeper-sweep  UGDN of one LBL against leg A's limiter W/L at ff, 1.32 V,
#                      5, 50, 90 and 125 C (benches/keeper_sweep.sp); writes the
#                      table into doc/keeper-sweep.md and doc/keeper-sweep.png
#   make keeper-share  each code's keeper current at LBL = VDD/2 against one read
#                      stack's (benches/keeper_sweep_share.sp), ff, 1.32 V at the
#                      band temperatures and tt at -40 C; prints the figures
#   make bank60        one read path with eight LBL pull-downs and 60 fF of GBL
#                      at ss_hot (benches/bank60.sp); prints the delays
# These benches are not rows of the specification, so their stanzas stand in a
# configuration written here, build/keeper/keeper.toml, that includes the
# project's own; its runs land in build/keeper/.

KEEPER_OUT   := $(BUILD)/keeper
KEEPER_CFG   := $(KEEPER_OUT)/keeper.toml
KEEPER_SWEPT := $(KEEPER_OUT)/lbl_periph_swept.spice
SWEEP_TEMPS  := 5,50,90,125
SWEEP_L      := 3u,8u,16u,32u,61u,125u,250u,500u
SWEEP_W      := 0.3u,0.6u,1.2u
# two ngspice runs at a time, one thread each (the machine's budget)
KEEPER_JOBS  := 2

.PHONY: keeper-sweep keeper-share bank60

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

# lbl_periph's own netlist with leg A's limiter, 23 series segments MLA[0:22],
# made W = {wsw} and L = {lsw} in all
$(KEEPER_SWEPT): $(XSCHEM_OUT)/lbl_periph.spice mk/keeper.mk
	@mkdir -p $(KEEPER_OUT)
	sed -e 's/^\.subckt lbl_periph /.subckt lbl_periph_swept /' \
	    -e '/^XMLA\[/s/ w=[^ ]* l=[^ ]* / w={wsw} l={lsw\/23} /' $< >$@.tmp
	@test "$$(grep -c '^XMLA\[.* w={wsw} l={lsw/23} ' $@.tmp)" = 23 -a "$$(grep -c '^\.subckt lbl_periph_swept ' $@.tmp)" = 1 \
	  || { echo "$@: leg A's 23 limiter segments MLA[0:22] were not found in $<"; exit 1; }
	mv $@.tmp $@

# A leg too weak to hold LBL at a temperature has no UGDN there: its run fails
# and signoff says so, but the sweep goes on; the table then shows that point
# as none with the measurement's reason, and fails if any run left no point.
keeper-sweep: cells $(KEEPER_CFG) $(KEEPER_SWEPT)
	signoff sim $(KEEPER_CFG) keeper_sweep --corner ff_hot --at band=0 --at temp=$(SWEEP_TEMPS) \
	  --at wsw=0.15u --at lsw=$(SWEEP_L) -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/sweep_l \
	  || echo "keeper-sweep: some runs have no UGDN; the table lists them"
	signoff sim $(KEEPER_CFG) keeper_sweep --corner ff_hot --at band=0 --at temp=$(SWEEP_TEMPS) \
	  --at wsw=$(SWEEP_W) --at lsw=8u -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/sweep_w \
	  || echo "keeper-sweep: some runs have no UGDN; the table lists them"
	$(PYTHON) -m meas.keeper_sweep table doc/keeper-sweep.md $(KEEPER_OUT)/keeper-sweep.dat \
	  $(KEEPER_OUT)/sweep_l $(KEEPER_OUT)/sweep_w
	$(MAKE) gnuplot-installed
	gnuplot -e "data='$(KEEPER_OUT)/keeper-sweep.dat'; out='doc/keeper-sweep.png'" plot/keeper_sweep.gp

keeper-share: cells $(KEEPER_CFG)
	signoff sim $(KEEPER_CFG) keeper_share --corner ff_hot --at temp=$(SWEEP_TEMPS) \
	  -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/share_ff
	signoff sim $(KEEPER_CFG) keeper_share --corner tt --at temp=-40 \
	  -j $(KEEPER_JOBS) --out $(KEEPER_OUT)/share_tt

bank60: cells $(KEEPER_CFG)
	signoff sim $(KEEPER_CFG) bank60 --corner ss_hot -j 1 --out $(KEEPER_OUT)/bank60
