# Test inputs

Most inputs here were cut from the project's own runs and kept short. Files that were changed by
hand after the run, to hold a fault that the run did not have, say so below.

| File | Made by |
|---|---|
| `measure_*.sp`, `model_blocks.sp` | written for the tests; each deck writes its `.txt` files when run with `ngspice -b` in this folder |
| `model_held.log` | the log of `bench/model_held.sp` from `signoff sim signoff/preamp.toml model --corner tt`; `model_held_garbled.log` is a few of its lines with one value garbled by hand |
| `model_cap_garbled.txt` | written by hand in the format of `model_cap.txt` |
| `logic_pass.log`, `logic_failures.log` | `bench/logic_tb.sv` in Icarus (`make logic`), on the design and on the planted settle-count fault; `logic_garbled.log`, `logic_no_summary.log` and `logic_two_summaries.log` are the latter changed by hand |
| `flow_synth.v`, `flow_final.v` | the synthesised and the routed netlists of `flow/run.py` (`make flow`) |
| `flow_route.json`, `flow_taps_rise_min.json`, `flow_slack_*.log`, `flow_taps.log` | reports of the same flow run and of its timing scripts |
| `flow_route_dirty.json`, `flow_drc.rpt` | the route report with violations written in by hand, and a router DRC report in the router's format |
| `datasheet_*.csv` | written for the tests in the format of signoff's `values.csv` and of `make model-thd` |
