# Headers in the form that sign-off writes

Written for the tests of the bench parameter `draw` (`tests/test_iip2.py`), after the headers of a sign-off run
of `signoff/hmix.toml`: one of a point without mismatch whose row sets `draw = 12`, and one of mismatch
sample 12 at the same conditions.
