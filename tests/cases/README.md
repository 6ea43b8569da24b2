# Test inputs written here

Inputs of the project's own tests (`make test`). Generated ones and their generators:

- `ugdn_known.txt`: written by `known_table_text()` in tests/test_ugdn.py (a synthetic LBLN(Vn) curve whose UGDN is 150 mV); a test checks that the file equals its output.
- `snm_gain4.txt`: written by `gain4_table_text()` in tests/test_snm.py (a symmetric butterfly of two gain-4 inverters, SNM 450 mV); a test checks that the file equals its output.
