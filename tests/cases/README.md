# Test cases

These are inputs that the measurement tests read. The `offset_*.txt` decision tables, the `split_*.txt`
waveforms of one read and the `column_*.txt` waveforms of the column bench are typed out by
`offset_cases.py`, `split_cases.py` and `column_cases.py` in this folder (run one from anywhere to write its
files again). The `snm_*` folders and `bits_garbled_dout.txt` were written once for these tests, and no
script in the project types them out.
