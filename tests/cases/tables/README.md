# Table cases

The device tables device_square_law.txt, device_missing_point.txt, device_garbled.txt and device_no_drain.txt are generated files, written by write_cases.py in this folder (`python3 tests/cases/tables/write_cases.py`) from the square law of tests/test_model_tables.py. forced_garbled.txt is a short forced-run table with one value replaced by a word, for the test that a value that is not a number fails.
