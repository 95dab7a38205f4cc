# tisane-tiles build and sign-off

KIT ?= sky130
PYTHON ?= python3
BUILD ?= build

.PHONY: all install primitives signoff sizing test lock clean

# Build the default kit's library and sign it off
all: install primitives signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

primitives:
	$(PYTHON) -m tisane_tiles.build primitives --kit $(KIT) --build $(BUILD)

signoff: primitives
	signoff run signoff/primitives_$(KIT).toml

# Size the triplet core of one kit; writes design/triplet_$(KIT).toml and its part of doc/sizing.md
sizing: install
	$(PYTHON) -m tisane_tiles.sizing --kit $(KIT) --build $(BUILD)

test: install
	$(PYTHON) -m pytest -v

# Refresh the locked specification; the pending list stays the project's own
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD) spec
