CONFIG := signoff/luzel.toml
PYTHON ?= python3
# A macro-level ngspice run holds 3.1 to 4.6 GB, so at most four run at once on 24 GiB.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

GENERATED := cells/luzel_column.sp cells/luzel.sp \
	benches/checkerboard_stimulus.inc benches/read_access_stimulus.inc benches/bitline_split_stimulus.inc \
	benches/bitline_split_state.inc benches/standby_state.inc benches/input_drivers.inc benches/output_flops.inc

.PHONY: sim test unit generated check-generated signoff pending bench clean crossings timestep read-mismatch model-sweep plots timing

# MAIN JOB
# The checkerboard at the typical corner, with its figures. A missed row is reported and left to make test's
# verdict; a run that gave no figure fails here.
sim: check-generated
	@mkdir -p build/sim; status=0; \
	signoff sim $(CONFIG) checkerboard --corner tt --out build/sim/checkerboard > build/sim/checkerboard.log 2>&1 || status=$$?; \
	cat build/sim/checkerboard.log; \
	if [ $$status -ne 0 ]; then \
	  if grep -Eq "not measured|failed|ERROR" build/sim/checkerboard.log || ! grep -q "^row .*, missed" build/sim/checkerboard.log; then exit $$status; fi; \
	  echo; echo "Missed at tt (signoff/pending says why; make test gives the verdict):"; grep "^row .*, missed" build/sim/checkerboard.log; \
	fi

# One bench at one corner while designing: make bench BENCH=bitline_split CORNER=ss
BENCH ?= checkerboard
CORNER ?= tt
bench: check-generated
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# CI
# The pending list is printed whatever the verdict, and the verdict is the exit status.
test: unit check-generated
	status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $(JOBS) || status=$$?; done; \
	echo "UNMET FIGURES AND PARTS NOT BUILT (signoff/pending)"; cat signoff/pending; exit $$status

# The tests import pytest and NumPy, so the test command installs them itself.
unit:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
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
	signoff run $(CONFIG) -j $(JOBS)

# OUTSIDE CI
# Each writes doc/NAME.md from its runs; see benches/sweeps.py.
crossings timestep: check-generated
	$(PYTHON) benches/sweeps.py $@ --jobs $(JOBS)

# The two cases run one after the other, each with its samples on every job.
read-mismatch: check-generated
	$(PYTHON) benches/sweeps.py read_mismatch --jobs 1 --sample-jobs $(JOBS)

# The model's failure rate against VDD at ss, fs and sf, written to doc/model_sweep.md.
model-sweep: check-generated layout
	$(PYTHON) -m model.sweep --jobs $(JOBS)

# Outside CI: setup and hold of CSB, WEB, ADDR and DIN against CLK rising and clock to DOUT at every corner,
# at ss, 85 C and at ff, -40 C, into doc/timing.md (benches/timing.py). Two runs at once, since a macro run
# holds up to 4.6 GB.
timing: check-generated layout
	$(PYTHON) benches/timing.py --jobs 2

# Outside CI: the datasheet's curves in doc/curve_*.png from signoff sim runs kept in build/plots, with at most
# two ngspice runs at once. The failure-rate curve is drawn from doc/model_sweep.md (make model-sweep).
plots: check-generated layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --jobs 2

pending:
	@echo "UNMET FIGURES AND PARTS NOT BUILT (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build

# MARGIN
# Outside CI: the split at sf, -40 C and at ss, then again in a copy of the project under build/margin whose
# sense-enable delay has one XMD load fewer. The split should fall by tens of millivolts, and a fall by half
# or more counts as a collapse.
MARGIN := build/margin
.PHONY: margin
margin: check-generated layout
	rm -rf $(MARGIN) && mkdir -p $(MARGIN)/project
	rsync -a --exclude /build --exclude /.git ./ $(MARGIN)/project/
	if [ -d build/layout ]; then mkdir -p $(MARGIN)/project/build && cp -r build/layout $(MARGIN)/project/build/; fi
	tac cells/luzel_sae_delay.sp | awk '!gone && /^XMD/ { gone = 1; next } { print }' | tac > $(MARGIN)/project/cells/luzel_sae_delay.sp
	! cmp -s cells/luzel_sae_delay.sp $(MARGIN)/project/cells/luzel_sae_delay.sp
	signoff sim $(CONFIG) bitline_split -j 1 --corner sf --at temp=-40 --out $(MARGIN)/sf_cold & \
	cd $(MARGIN)/project && signoff sim $(CONFIG) bitline_split -j 1 --corner sf --at temp=-40 --out ../sf_cold_shorter; \
	status=$$?; wait $$! || status=1; exit $$status
	signoff sim $(CONFIG) bitline_split -j 1 --corner ss --at temp=-40 --out $(MARGIN)/ss & \
	cd $(MARGIN)/project && signoff sim $(CONFIG) bitline_split -j 1 --corner ss --at temp=-40 --out ../ss_shorter; \
	status=$$?; wait $$! || status=1; exit $$status
	@echo "SPLIT WITH ONE XMD LOAD FEWER"
	@for run in sf_cold ss; do \
	  full=$$(awk -F, '$$1 == "bitline_split" { print $$3; exit }' $(MARGIN)/$$run/spec/values.csv); \
	  short=$$(awk -F, '$$1 == "bitline_split" { print $$3; exit }' $(MARGIN)/$${run}_shorter/spec/values.csv); \
	  [ -n "$$full" ] && [ -n "$$short" ] || { echo "$$run: no split figure"; exit 1; }; \
	  awk -v run=$$run -v full=$$full -v short=$$short 'BEGIN { \
	    drop = full - short; \
	    verdict = (drop < full / 2) ? "holds" : "collapses"; \
	    printf "%s: %.1f mV, %.1f mV with one XMD fewer, falls by %.1f mV (%.0f %%), %s\n", run, full, short, drop, 100 * drop / full, verdict; \
	    exit verdict != "holds" }' || exit 1; \
	done

# LAYOUT
# The drawn column slice, which every macro bench simulates as its extraction. Each target that runs a macro
# bench draws it first, because a fresh clone has no build/layout.
.PHONY: layout layout-picture edge-coupling check-column-state
layout:
	$(PYTHON) layout/luzel_column.py

sim bench test signoff crossings timestep read-mismatch: layout

# The column bench's stored data must be what its generator types out.
check-generated: check-column-state
check-column-state:
	@mkdir -p build
	$(PYTHON) benches/column_state.py build/column_state.inc
	cmp benches/column_state.inc build/column_state.inc || { echo "benches/column_state.inc differs from its generator's output"; exit 1; }

layout-picture: layout
	$(PYTHON) layout/picture.py $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Outside CI: three abutted slices extracted together, the middle one read beside neighbours that hold all
# ones, against the lone slices of the same run.
EDGE_CORNERS ?= tt ss ff
edge-coupling: layout
	$(PYTHON) layout/three_slices.py
	for corner in $(EDGE_CORNERS); do \
	  signoff sim benches/edge_coupling.toml edge --corner $$corner --out build/edge/$$corner || exit 1; done

# SUPPLY SPLIT
# Outside CI: the checkerboard at tt on a copy of the macro whose blocks each have their own supply source,
# printing the average current of every block over the alternating reads and writes. It runs the schematic,
# because the drawn column's extraction has a single supply.
.PHONY: supply-split
supply-split: check-generated layout
	rm -rf build/supply-split && mkdir -p build/supply-split/build
	cp -r cells benches measure signoff build/supply-split/
	cp -r build/layout build/supply-split/build/
	$(PYTHON) benches/make_supply_split.py build/supply-split
	cd build/supply-split && signoff sim $(CONFIG) checkerboard --corner tt --schematic --out build/run

# The same on the extracted macro, whose sixteen drawn slices share one source.
.PHONY: supply-split-extracted
supply-split-extracted: check-generated layout
	rm -rf build/supply-split-extracted && mkdir -p build/supply-split-extracted/build
	cp -r cells benches measure signoff build/supply-split-extracted/
	cp -r build/layout build/supply-split-extracted/build/
	$(PYTHON) benches/make_supply_split.py --extracted build/supply-split-extracted
	cd build/supply-split-extracted && signoff sim $(CONFIG) checkerboard --corner tt --out build/run

# The same run with an ammeter on the supply of every PMOS of the control, decoder, delay and data I/O,
# printing each device's average current (lines DRIVER subcircuit.device uA) summed over its instances.
.PHONY: supply-split-drivers
supply-split-drivers: check-generated layout
	rm -rf build/supply-split-drivers && mkdir -p build/supply-split-drivers/build
	cp -r cells benches measure signoff build/supply-split-drivers/
	cp -r build/layout build/supply-split-drivers/build/
	$(PYTHON) benches/make_driver_split.py build/supply-split-drivers
	cd build/supply-split-drivers && signoff sim $(CONFIG) checkerboard --corner tt --out build/run; \
	status=$$?; grep -h "^DRIVER" build/run/spec/checkerboard/tt/run.log | sort -k3 -g; exit $$status
