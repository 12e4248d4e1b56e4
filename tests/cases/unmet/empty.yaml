# An unmet list with nothing on it (tests/test_check.py, tests/test_unmet.py): the checker's own verdict.
figures: []
items: []
