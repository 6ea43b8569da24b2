# Datasheet plots: a read cycle of the typical march (run `make march` first,
# or point MARCH_RUN at another run folder of the march bench).
#   make datasheet-plots -> doc/read-cycle-tt.png (meas/waveplot.py, ImageMagick)
MARCH_RUN ?= $(BUILD)/signoff/swakeep.sim.march/spec/march/tt

.PHONY: datasheet-plots
datasheet-plots:
	@test -s $(MARCH_RUN)/march.txt || { echo "no march run in $(MARCH_RUN): run make march first"; exit 1; }
	$(PYTHON) -m meas.waveplot $(MARCH_RUN)/march.txt 489 511 $(BUILD)/read-cycle-tt.mvg \
	  "First read of the typical march (row 0, 0xAAAA), tt, schematic" \
	  "CLK=v(clk)" "LAT_EN=v(xm.lat_en)" "GBL 15=v(xm.xc15.gbl)" "DOUT 15=v(dout15)" \
	  "DOUT 0=v(dout0)" "EN_FAR=v(xm.en_far)" "PRE_N=v(xm.pre_n)"
	convert mvg:$(BUILD)/read-cycle-tt.mvg -strip doc/read-cycle-tt.png
