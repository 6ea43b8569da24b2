# Own rule script (LU.b and the wide-line spaces) on the column's GDS.
#   make rules       meas/rules.py on build/gds/column.gds (the rules bench's command)
#   make rules-test  tests/test_rules.py under $PYTHON_EXE, which has klayout.db;
#                    `make test` calls it (plain python3's discover skips that file)

RULES_GDS := $(BUILD)/gds/column.gds

.PHONY: rules rules-test rules-check-python

rules-check-python:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a python with klayout.db)"; exit 1; }
	@"$(PYTHON_EXE)" -c 'import klayout.db' || { echo "$(PYTHON_EXE) has no klayout.db"; exit 1; }

rules: | rules-check-python
	"$(PYTHON_EXE)" -m meas.rules $(RULES_GDS) column

rules-test: | rules-check-python
	RULES_TEST_NEEDS_KLAYOUT=1 "$(PYTHON_EXE)" -m unittest tests.test_rules -v
