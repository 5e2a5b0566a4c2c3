#!/usr/bin/env python3
# ============================================================================
# mux_rails_swapped.py  Writes the mux_rails_swapped fault patch
# ============================================================================

import difflib
import pathlib
import re

SOURCE = "cells/lu_dcvsmux2_1.toml"
SWAP = {"S": "A1", "S_N": "A1_N", "A1": "S", "A1_N": "S_N"}
HEADER = """\
Deliberate test bug, for the fault check of signoff only: never apply it to the product.
It swaps the select pair (S, S_N) with the data pair 1 (A1, A1_N) in the circuit and the
layout of lu_dcvsmux2_1, while the cell's function stays X = S ? A1 : A0.  The layout still
matches its schematic, so the logic check is the one that must fail.
Written by tests/faults/mux_rails_swapped.py from the cell source; run it again after the
source changes.

"""

root = pathlib.Path(__file__).resolve().parents[2]
clean = (root / SOURCE).read_text()
head, mark, rest = clean.partition("[circuit]")
swapped = head + mark + re.sub(r'"(S|S_N|A1|A1_N)"', lambda m: '"%s"' % SWAP[m.group(1)], rest)
diff = difflib.unified_diff(clean.splitlines(True), swapped.splitlines(True), "a/" + SOURCE, "b/" + SOURCE)
(root / "tests/faults/mux_rails_swapped.patch").write_text(HEADER + "".join(diff))
