# tisane-tiles build and sign-off

KIT ?= sky130
PYTHON ?= python3
BUILD ?= build
LVS_JOBS ?= 2

.PHONY: all install primitives check-layout klayout-lvs pictures netlists signoff sizing variants codes crossings test lock clean

# Build the default kit's library and sign it off
all: install primitives signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# Draw the primitives from the copy's own sources, so a fault's copy draws its own
primitives:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.build primitives --kit $(KIT) --build $(BUILD)

# Run the centroid and guard ring checks on every built primitive
check-layout:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.checks --kit $(KIT) --build $(BUILD)

# Run the kit's own KLayout LVS deck on every built primitive, beside signoff's LVS; SG13G2 has one
klayout-lvs:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.klayout_lvs --kit $(KIT) --build $(BUILD) --jobs $(LVS_JOBS)

# Render one pair and one mirror into doc/ with the kit's layer properties
pictures: primitives
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.pictures pair_r8_medium cascode_n_medium --kit $(KIT) --build $(BUILD) --out doc

# Netlist the core schematic from its parameter file; the copy's own sources, so a fault's copy builds its own
netlists:
	PYTHONPATH=src $(PYTHON) -m tisane_tiles.build netlists --kit $(KIT) --build $(BUILD)

signoff: primitives
	signoff run signoff/primitives_$(KIT).toml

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

test: install
	$(PYTHON) -m pytest -v -rx

# Refresh the locked specification; the pending list stays the project's own
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD) spec
