# Test cases

These are inputs that the measurement tests read. The `offset_*.txt` decision files are typed out by
`offset_cases.py` in this folder (run it from anywhere to write them again). The `snm_*` folders and
`bits_garbled_dout.txt` were written once for these tests, and no script in the project types them out.
