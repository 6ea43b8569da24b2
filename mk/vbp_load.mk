# The keepers' bias line as the macro loads it, for the benches that hold
# fewer than its 32 lbl_periph (DR-24): build/bench/vbp_load.spice, written
# from lbl_periph's own netlist so that it follows a resize of the limiters.
#   vbp_load VBP VDD   the 15 other columns' 30 peripheries' limiter gates, the
#                      VBP wire of spice/swakeep.spice (xcw_vbp) and the 15
#                      columns' own extracted VBP wiring
#   vbp_col  VBP VDD   one column's 2 peripheries' limiter gates (a bench with
#                      no periphery of its own: leakage)
# Each limiter copy keeps its W and L with drain, source and bulk on VDD: an
# idle leg, LBL precharged, no keeper current.
VBP_LOAD := $(BUILD)/bench/vbp_load.spice
# the 15 other columns' own VBP wiring in the extracted column, 6.81 fF each,
# almost all to VDD (signoff extract signoff/column.toml column on the drawn
# periphery): typed in from the extraction, 15 x 6.81 fF
VBP_COLS_C := 102.2f

bench-netlists: $(VBP_LOAD)

$(VBP_LOAD): $(XSCHEM_OUT)/lbl_periph.spice spice/swakeep.spice mk/vbp_load.mk
	@mkdir -p $(dir $@)
	awk -v cols="$(VBP_COLS_C)" -v wire="$$(sed -n 's/^xcw_vbp  *VBP  *VDD  *cparasitic  *\(c=[^ ]*\)$$/\1/p' spice/swakeep.spice)" ' \
	  function copies(name, first, last,   k, i) { \
	    printf ".subckt %s VBP VDD\n", name; \
	    for (k = first; k <= last; k++) for (i = 1; i <= n; i++) printf "%s_p%d VDD VBP VDD VDD %s\n", dev[i], k, size[i]; \
	  } \
	  /^X/ && $$3 == "VBP" && $$4 == "VDD" { n++; dev[n] = $$1; size[n] = $$6; for (f = 7; f <= NF; f++) size[n] = size[n] " " $$f } \
	  END { \
	    if (n != 4 || wire == "") { print "no 4 VBP limiters in lbl_periph or no xcw_vbp wire in spice/swakeep.spice" > "/dev/stderr"; exit 1 } \
	    print "* Written by mk/vbp_load.mk from build/xschem/lbl_periph.spice and spice/swakeep.spice; do not edit."; \
	    print "* VBP in the macro beyond a bench'\''s own peripheries: 15 other columns'\'' 30 lbl_periph limiters, idle, the wire and their extracted VBP wiring"; \
	    copies("vbp_load", 1, 30); printf "xcw_vbp VBP VDD cparasitic %s\nxcw_cols VBP VDD cparasitic c=%s\n.ends vbp_load\n", wire, cols; \
	    print "* one column'\''s 2 lbl_periph limiters, idle"; \
	    copies("vbp_col", 1, 2); print ".ends vbp_col" \
	  }' $< >$@.tmp
	mv $@.tmp $@
