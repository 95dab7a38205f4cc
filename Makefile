# tisane-tiles build and sign-off

KIT ?= sky130
PYTHON ?= python3
BUILD ?= build
LVS_JOBS ?= 2

# Kits whose triplet core is laid out; SG13G2's is not yet
CORE_KITS = sky130

.PHONY: all install primitives core rc-limits signoff-rc offset-mc check-layout klayout-lvs pictures netlists signoff sizing variants codes crossings test lock clean

# Build the default kit's library and core, and sign them off
all: install primitives netlists $(if $(filter $(KIT),$(CORE_KITS)),core) signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# Draw the primitives from the copy's own sources, so a fault's copy draws its own
primitives:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.build primitives --kit $(KIT) --build $(BUILD)

# Lay out the triplet core from its parameter file
core:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.build core --kit $(KIT) --build $(BUILD)

# Run the centroid and guard ring checks on every built primitive and on the core where it is drawn
check-layout: $(if $(filter $(KIT),$(CORE_KITS)),core)
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.checks --kit $(KIT) --build $(BUILD)

# Run the kit's own KLayout LVS deck on every built primitive, beside signoff's LVS; SG13G2 has one
klayout-lvs:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.klayout_lvs --kit $(KIT) --build $(BUILD) --jobs $(LVS_JOBS)

# Render one pair, one mirror and, where it is drawn, the core into doc/ with the kit's layer properties
pictures: primitives $(if $(filter $(KIT),$(CORE_KITS)),core)
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.pictures pair_r8_medium cascode_n_medium $(if $(filter $(KIT),$(CORE_KITS)),triplet_core) --kit $(KIT) --build $(BUILD) --out doc

# Netlist the core schematic from its parameter file; the copy's own sources, so a fault's copy builds its own
netlists:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.build netlists --kit $(KIT) --build $(BUILD)

# Sign off the kit's primitive library and its core
signoff: primitives netlists $(if $(filter $(KIT),$(CORE_KITS)),core)
	signoff run signoff/primitives_$(KIT).toml
	signoff run signoff/triplet_$(KIT).toml

# Write the dc rows' limits of the RC configuration from the locked table
rc-limits:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.rcsignoff limits --kit $(KIT)

# Sign off every row of the laid-out core on its RC-extracted netlist, outside CI
signoff-rc: netlists core
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.rcsignoff config --kit $(KIT) --out $(BUILD)/signoff_rc/triplet_$(KIT)_rc_full.toml
	signoff run $(BUILD)/signoff_rc/triplet_$(KIT)_rc_full.toml

# Run the per-bin Monte Carlo of the offset on the extracted core of signoff's offset run, outside CI; sky130 only
# (LIBRARY=combined draws as signoff does, CELLS=path takes another extracted core, JOBS=N samples at once)
offset-mc: netlists
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.montecarlo --kit $(KIT) --build $(BUILD) $(if $(LIBRARY),--library $(LIBRARY)) $(if $(CELLS),--cells $(CELLS)) $(if $(JOBS),--jobs $(JOBS))

# Size the triplet core of one kit; writes design/triplet_$(KIT).toml and its part of doc/sizing.md
# (POINT=L,WU,W2,I1_MA,I2_LOW_MA,I2_HIGH_MA,VCM,DROP checks that point in place of the search)
sizing: install
	$(PYTHON) -m tisane_tiles.sizing --kit $(KIT) --build $(BUILD) $(if $(POINT),--point $(POINT))

# Compare the gm band and the tail errors of core variants; writes the kit's table in doc/benches.md
variants: install
	$(PYTHON) -m tisane_tiles.variants --kit $(KIT) --build $(BUILD)

# Run the two-tone and laser benches at every code at tt; writes doc/codes.md and the laser trim
codes: install
	$(PYTHON) -m tisane_tiles.codes --kit $(KIT) --build $(BUILD)

# Run the dc and ac benches of the core over the grid of processes, supplies and temperatures; writes doc/benches.md
crossings: install
	$(PYTHON) -m tisane_tiles.crossings --kit $(KIT) --build $(BUILD)

# Test files of the first group, about half of the suite's time; the second group runs every other file
test: TEST_FIRST = tests/test_signoff.py tests/test_startup.py tests/test_sizing_checks.py tests/test_sizing_gate.py tests/test_kits_sg13g2.py tests/test_klayout_lvs.py tests/test_offset_servo.py

# Run the two groups at once, each line prefixed with its group, and fail if either fails
test: SHELL = /bin/bash
test: .SHELLFLAGS = -o pipefail -c
test: install
	( $(PYTHON) -m pytest -v -rx $(TEST_FIRST) 2>&1 | sed -u 's/^/[first] /' ) & first=$$!; \
	( $(PYTHON) -m pytest -v -rx $(addprefix --ignore=,$(TEST_FIRST)) 2>&1 | sed -u 's/^/[second] /' ) & second=$$!; \
	wait $$first; first_status=$$?; wait $$second; second_status=$$?; \
	echo "test: first group exited $$first_status, second group exited $$second_status"; \
	[ $$first_status -eq 0 ] && [ $$second_status -eq 0 ]

# Refresh the locked specification; the pending list stays the project's own
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD) spec
