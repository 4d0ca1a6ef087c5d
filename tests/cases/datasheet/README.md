# Test inputs of scripts/datasheet.py (tests/test_datasheet.py)

Written by signoff runs in this project at commit bf8ccba (a clean tree), copied from build/signoff/NAME/
unchanged but for one edit; they are not sign-off figures. The edit: in mdll/spec/table.md the Row cells of
holdover, cold_start and wake were changed to the texts that the locked limits give those rows now (signoff's
table takes each Row cell from the limits, and the datasheet refuses a table whose Row cell is not the limits'
text); no limit, figure or status was changed.

| folder or file | written by |
|---|---|
| ring/ (report.json, spec/table.md, spec/values.csv), ring.log (its printed output) | `signoff run signoff/ring.toml`: the whole ring configuration, schematic (the ring has no layout yet), SIGNOFF OPEN |
| mdll/ (report.json, spec/table.md, spec/values.csv), mdll.log (its printed output) | `signoff run build/datasheet_dev/mdll.toml`, the configuration kept here as mdll_logic_only.toml: signoff/mdll.toml with the logic bench alone and no fault, so only the logic rows have figures and every other row fails as having no bench; SIGNOFF FAIL |

`signoff run signoff/mdll.toml --only logic` runs signoff's check named logic (Liberty against the
transistors), not the logic bench, and `--only` takes no row, hence the reduced configuration.
