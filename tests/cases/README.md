# Test cases

These are inputs that the measurement tests read. The `offset_*.txt` decision tables, the `split_*.txt`
waveforms of one read and the `column_*.txt` waveforms of the column bench are typed out by
`offset_cases.py`, `split_cases.py` and `column_cases.py` in this folder (run one from anywhere to write its
files again). The `snm_*` folders and `bits_garbled_dout.txt` were written once for these tests, and no
script in the project types them out.

The `march_*` netlists, models and simulator outputs were written once for tests/test_march.py, and no
script types them out. The `flow_*` files are for tests/test_flow.py: `flow_timing_slow.log`,
`flow_gate_charge.log`, `flow_route_32.rpt` and `flow_route_32.json` are outputs of runs of the flow's own
scripts (the route report with 32 violations comes from a run stopped after the first detailed-route
iteration), and `flow_timing_negative.log` and `flow_tiny.sp` were written by hand. No script types them out.

`plots_model_sweep.md` was written once for the plot tests, and no script types it out.
