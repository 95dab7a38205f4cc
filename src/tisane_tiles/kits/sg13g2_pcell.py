# SG13G2 PCell writer

import json
import sys

import pya


def fail(message):
    print(f"PCELL ERROR: {message}", flush=True)
    sys.exit(1)


# Read the request that klayout -rd set: PCell name, parameters as JSON strings, cell name and GDS
try:
    request = {name: globals()[name] for name in ("pcell", "params", "cell", "out")}
    params = json.loads(request["params"])
except (KeyError, ValueError) as error:
    fail(f"bad request: {error}")

# Find the kit's device library
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("the SG13_dev library is not loaded; is KLAYOUT_PATH the kit's KLayout folder?")
pcell_id = library.layout().pcell_id(request["pcell"])
if pcell_id is None:
    fail(f"SG13_dev has no PCell {request['pcell']}")

# Check that every parameter is one the PCell declares
declared = {p.name for p in library.layout().pcell_declaration(request["pcell"]).get_parameters()}
unknown = sorted(set(params) - declared)
if unknown:
    fail(f"PCell {request['pcell']} has no parameters {', '.join(unknown)}")

# Place the variant in a cell of the unit's name and flatten it, so the GDS needs no library
variant = layout.add_pcell_variant(library, pcell_id, params)
top = layout.create_cell(request["cell"])
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(-1, True)
if top.bbox().empty():
    fail(f"PCell {request['pcell']} drew nothing for {params}")
layout.write(request["out"])
print(f"PCELL WROTE {request['cell']}", flush=True)
