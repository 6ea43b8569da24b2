# Layout: one Magic script a cell in layout/, run in batch; the column's
# schematic for LVS is the leaf netlists followed by spice/column.spice.
.PHONY: layout column-netlist layout-png

MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := bitcell8t lbl_periph gbl_out column kbias
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

layout: $(LAYOUT_GDS)

# Magic leaves no .mag files behind (scripts write GDS only); a script that
# stops early leaves no GDS, and the target fails.
$(BUILD)/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< >$(BUILD)/gds/$*.log 2>&1 </dev/null || { tail -20 $(BUILD)/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/gds/$*.log; echo "magic wrote no $@"; exit 1; }

# The column places the leaves' layouts.
$(BUILD)/gds/column.gds: $(BUILD)/gds/bitcell8t.gds $(BUILD)/gds/lbl_periph.gds $(BUILD)/gds/gbl_out.gds

column-netlist: $(BUILD)/column/column_sch.spice

$(BUILD)/column/column_sch.spice: $(XSCHEM_OUT)/bitcell8t.spice $(XSCHEM_OUT)/lbl_periph.spice $(XSCHEM_OUT)/gbl_out.spice spice/column.spice
	@mkdir -p $(BUILD)/column
	cat $^ >$@

# The column's layout on its side in four bands, with a scale bar; klayout.lay
# under $(PYTHON_EXE) (see mk/rules.mk).
layout-png: $(BUILD)/gds/column.gds | rules-check-python
	"$(PYTHON_EXE)" meas/column_png.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/column-layout.png
