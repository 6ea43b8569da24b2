# Reset inside a write (DR-20), the whole macro as transistors at tt: a make
# target outside CI (benches/reset_write.sp, about 10 minutes).
#   make reset-write        signoff sim of the bench at tt into build/reset_write,
#                           then its figures judged from the deck's log
#   make reset-write-test   the judgement on written logs: whole at the new and
#                           at the old word; a failed, missing or garbled
#                           figure, a row not whole, a reset outside the high
#                           phase, WEN before EN_FAR
# The bench is judged by no row: it runs from build/reset_write.toml, the
# project's configuration plus the bench, written here.

RW_CONFIG := $(BUILD)/reset_write.toml
RW_OUT    ?= $(abspath $(BUILD)/reset_write)
RW_FIGS   := rw_row6_ok rw_row8_ok rw_row7_new rw_row7_old rw_whole t_rst_in_write_ns t_wwl7_close_ns m_wen_after_enfar_ns

# Every figure once and a number, no failed measure, the rows whole, the reset
# inside the write's high phase, WEN falling only after EN_FAR.
define rw_judge
awk -v names="$(RW_FIGS)" ' \
  BEGIN { n = split(names, want, " "); for (i = 1; i <= n; i++) need[want[i]] = 1 } \
  tolower($$0) ~ /fail|error/ { print "reset-write: " $$0; bad = 1 } \
  { k = index($$0, "="); name = substr($$0, 1, k - 1); gsub(/ /, "", name); v = substr($$0, k + 1); \
    gsub(/^ +| +$$/, "", v) } \
  k > 1 && (name in need) { seen[name]++; val[name] = v + 0; \
    if (v !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/) { print "reset-write: " name " is not a number: " v; bad = 1 } } \
  END { for (i = 1; i <= n; i++) if (seen[want[i]] != 1) { print "reset-write: " want[i] " printed " seen[want[i]] + 0 " times"; bad = 1 } \
        if (bad) exit 1; \
        whole = val["rw_row6_ok"] == 16 && val["rw_row8_ok"] == 16 && (val["rw_row7_new"] == 16 || val["rw_row7_old"] == 16); \
        if (!whole || val["rw_whole"] != 1) { print "reset-write: rows not whole (rw_whole " val["rw_whole"] ")"; bad = 1 } \
        if (!(val["t_rst_in_write_ns"] > 0 && val["t_rst_in_write_ns"] < 10)) { print "reset-write: the reset fell outside the write'"'"'s high phase"; bad = 1 } \
        if (!(val["m_wen_after_enfar_ns"] >= 0)) { print "reset-write: WEN fell before EN_FAR"; bad = 1 } \
        if (bad) exit 1; \
        printf "reset-write: whole; row 7 new %d old %d of 16 bits, rows 6 and 8 %d and %d of 16; reset %.2f ns into the write, WWL7 closed %.3f ns after CLK fell, WEN %.3f ns after EN_FAR\n", \
          val["rw_row7_new"], val["rw_row7_old"], val["rw_row6_ok"], val["rw_row8_ok"], val["t_rst_in_write_ns"], val["t_wwl7_close_ns"], val["m_wen_after_enfar_ns"] }' $(1)
endef

.PHONY: reset-write reset-write-test

$(RW_CONFIG): mk/reset_write.mk
	$(call bench_config,$@,swakeep-reset-write,reset_write,benches/reset_write.sp,mk/reset_write.mk)

reset-write: all $(BUILD)/stim/reset_write_stim.spice $(RW_CONFIG)
	@rm -rf $(RW_OUT)
	signoff sim $(RW_CONFIG) reset_write --corner tt --out $(RW_OUT)
	@test -f $(RW_OUT)/spec/reset_write/tt/run.log || { echo "reset-write: no run log"; exit 1; }
	@$(call rw_judge,$(RW_OUT)/spec/reset_write/tt/run.log)

RWT := $(BUILD)/reset_write_test
reset-write-test:
	@rm -rf $(RWT) && mkdir -p $(RWT)
	@printf '%s\n' 'rw_row6_ok = 1.6e+01' 'rw_row8_ok = 16' 'rw_row7_new = 1.60000e+01' 'rw_row7_old = 0' \
	  'rw_whole = 1' 't_rst_in_write_ns = 2.0' 't_wwl7_close_ns = 0.2' 'm_wen_after_enfar_ns=  0.4' >$(RWT)/whole.log
	@$(call rw_judge,$(RWT)/whole.log) >$(RWT)/whole.out || { cat $(RWT)/whole.out; echo "reset-write-test: a whole run failed"; exit 1; }
	@grep -q 'row 7 new 16 old 0 of 16 bits' $(RWT)/whole.out || { cat $(RWT)/whole.out; echo "reset-write-test: wrong summary"; exit 1; }
	@sed 's/^rw_whole = 1/rw_whole = 0/' $(RWT)/whole.log >$(RWT)/broken.log
	@! $(call rw_judge,$(RWT)/broken.log) >$(RWT)/broken.out || { echo "reset-write-test: a run not whole passed"; exit 1; }
	@sed 's/^rw_row7_new = 1.60000e+01/rw_row7_new = 15/' $(RWT)/whole.log >$(RWT)/bit.log
	@! $(call rw_judge,$(RWT)/bit.log) >$(RWT)/bit.out || { echo "reset-write-test: a row 7 of 15 new bits passed"; exit 1; }
	@sed 's/^rw_row7_new = 1.60000e+01/rw_row7_new = 8/; s/^rw_row7_old = 0/rw_row7_old = 16/' $(RWT)/whole.log >$(RWT)/old.log
	@$(call rw_judge,$(RWT)/old.log) >$(RWT)/old.out || { cat $(RWT)/old.out; echo "reset-write-test: a row 7 whole at its old word failed"; exit 1; }
	@sed 's/^rw_row8_ok = 16/rw_row8_ok = 12/' $(RWT)/whole.log >$(RWT)/neighbour.log
	@! $(call rw_judge,$(RWT)/neighbour.log) >$(RWT)/neighbour.out || { echo "reset-write-test: a changed neighbour passed"; exit 1; }
	@grep -v '^m_wen_after_enfar_ns' $(RWT)/whole.log >$(RWT)/missing.log
	@! $(call rw_judge,$(RWT)/missing.log) >$(RWT)/missing.out || { echo "reset-write-test: a missing figure passed"; exit 1; }
	@{ cat $(RWT)/whole.log; echo 'tfar_f failed!'; } >$(RWT)/failed.log
	@! $(call rw_judge,$(RWT)/failed.log) >$(RWT)/failed.out || { echo "reset-write-test: a failed measure passed"; exit 1; }
	@sed 's/^m_wen_after_enfar_ns=  0.4/m_wen_after_enfar_ns=  -8.5/' $(RWT)/whole.log >$(RWT)/early.log
	@! $(call rw_judge,$(RWT)/early.log) >$(RWT)/early.out || { echo "reset-write-test: WEN before EN_FAR passed"; exit 1; }
	@sed 's/^t_rst_in_write_ns = 2.0/t_rst_in_write_ns = 12.0/' $(RWT)/whole.log >$(RWT)/late.log
	@! $(call rw_judge,$(RWT)/late.log) >$(RWT)/late.out || { echo "reset-write-test: a reset in the low phase passed"; exit 1; }
	@sed 's/^rw_row7_new = 1.60000e+01/rw_row7_new = sixteen/' $(RWT)/whole.log >$(RWT)/garbled.log
	@! $(call rw_judge,$(RWT)/garbled.log) >$(RWT)/garbled.out || { echo "reset-write-test: a garbled figure passed"; exit 1; }
	@echo "reset-write-test: passed"
