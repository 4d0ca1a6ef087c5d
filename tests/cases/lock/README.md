# Test inputs of scripts/lock_report.py (tests/test_lock_report.py)

| folder | written by |
|---|---|
| failed/ (spec/table.md, spec/values.csv, spec/loop/tt_nsel_7.0/command.log) | `signoff sim signoff/mdll.toml loop --corner tt --at nsel=7 --out build/signoff/probe_nsel7` at commit de206cc, copied unchanged: the loop bench refuses N = 7 before any simulation (4 s, no ngspice), so signoff read no figure and every row is not measured |
| missed/ (the same files for tt_nsel_10.0) | written for the test in the format of signoff's files above, not a run's: a run that ran, two rows met, the rest missed or not measured; its figures are not the project's; its Row cells are the locked limits' texts |

Neither holds the plot (loop_n10.png): the tests write one where they need it.
