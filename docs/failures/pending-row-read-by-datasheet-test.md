# A pending row's rewording failed the datasheet's unit test

**Seen:** after signoff/pending's rows were rewritten with the figures of the clean-clone CI run of 407da66,
`python3 -m pytest -q tests` failed one test, tests/test_datasheet.py::test_known_rows_verdicts_and_sections: it
expects the datasheet's open items to hold `| mdll:spec:jitter | estimate at tt 24.5 ps (at most 8)`, and the row
then read "estimate at tt 24.48 ps (at most 8) ...". Found before any commit of it went to CI (`make unit` would have
failed CI).

**Cause:** scripts/datasheet.py reads the project's own signoff/pending (the datasheet's "Open items" are the rows as
they stand), and the test renders the datasheet from its committed cases with that live file, so one row's wording
is part of the test's expectation.

**Fix:** the row keeps its figure's form ("estimate at tt 24.5 ps (at most 8), 24.48 ps in the clean-clone CI run of
407da66: ..."); the whole unit suite runs after every edit of signoff/pending. The test's coupling to the live list
is left as it is (its expectation is not loosened).
