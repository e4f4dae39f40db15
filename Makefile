CONFIG := signoff/luzel.toml
PYTHON ?= python3

GENERATED := cells/luzel_column.sp cells/luzel.sp \
	benches/checkerboard_stimulus.inc benches/read_access_stimulus.inc benches/bitline_split_stimulus.inc \
	benches/bitline_split_state.inc benches/standby_state.inc benches/input_drivers.inc benches/output_flops.inc

.PHONY: sim test unit generated check-generated signoff pending bench clean

# MAIN JOB
# The checkerboard at the typical corner, with its figures.
sim: check-generated
	signoff sim $(CONFIG) checkerboard --corner tt --out build/sim/checkerboard

# One bench at one corner while designing: make bench BENCH=bitline_split CORNER=ss
BENCH ?= checkerboard
CORNER ?= tt
bench: check-generated
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# CI
# The pending list is printed whatever the verdict, and the verdict is the exit status.
test: unit check-generated
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "UNMET FIGURES AND PARTS NOT BUILT (signoff/pending)"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

generated:
	$(PYTHON) cells/make_array.py
	$(PYTHON) benches/make_stimulus.py

# The committed netlists and stimuli must be what their generators type out.
check-generated:
	rm -rf build/generated && mkdir -p build/generated
	cp -r cells benches measure build/generated/
	cd build/generated && $(PYTHON) cells/make_array.py && $(PYTHON) benches/make_stimulus.py
	for file in $(GENERATED); do cmp $$file build/generated/$$file || { echo "$$file differs from its generator's output"; exit 1; }; done

signoff:
	signoff run $(CONFIG)

pending:
	@echo "UNMET FIGURES AND PARTS NOT BUILT (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
