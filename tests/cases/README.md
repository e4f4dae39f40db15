# Test cases

These are inputs that the measurement tests read. The `offset_*.txt` decision tables are typed out by
`offset_cases.py` in this folder (run it from anywhere to write them again), and the `split_*.txt` waveforms
of one read by `split_cases.py` in the same way. The `snm_*` folders and
`bits_garbled_dout.txt` were written once for these tests, and no script in the project types them out.
