#!/usr/bin/env python3
# ============================================================================
# precharge_removed.py  Writes the precharge_removed fault patch
# ============================================================================

import difflib
import pathlib

SOURCE = "cells/lu_dcvsmux2_1.toml"
HEADER = """\
Deliberate test bug, for the fault check of signoff only: never apply it to the product.
It removes PC1, the precharge pfet of the intermediate node C1, from the circuit and the
layout of lu_dcvsmux2_1.  Its strip on the right half is no longer drawn, because the strip
of PC2 is no longer mirrored, and the layout still matches its schematic.  C1 then keeps
its charge from one cycle to the next, so the spec row mux_charge_spread must fail.
Written by tests/faults/precharge_removed.py from the cell source; run it again after the
source changes.

"""

root = pathlib.Path(__file__).resolve().parents[2]
clean = (root / SOURCE).read_text()
faulty = []
for line in clean.splitlines(True):
    if line.lstrip().startswith('{ name = "PC1",'):
        continue
    if '"PC2@3.875"' in line:
        line = line.replace("mirror = true", "mirror = false")
    faulty.append(line)
faulty = "".join(faulty).replace('["PC2", "PC1"], ', "")
if faulty.count("PC1") != 0 or faulty == clean:
    raise SystemExit("the source no longer has the lines that this patch edits")
diff = difflib.unified_diff(clean.splitlines(True), faulty.splitlines(True), "a/" + SOURCE, "b/" + SOURCE)
(root / "tests/faults/precharge_removed.patch").write_text(HEADER + "".join(diff))
