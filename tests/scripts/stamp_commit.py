#!/usr/bin/env python3
"""Sets the commit under "sileak" in each JSON file to COMMIT, or removes "sileak" when COMMIT is -, so the
report tests can hand a generator runs of one clean commit, of two, or of a dirty tree.
Usage: stamp_commit.py COMMIT FILE..."""
import json
import sys

commit = sys.argv[1]
for path in sys.argv[2:]:
    with open(path) as f:
        d = json.load(f)
    if commit == "-":
        d.pop("sileak", None)
    else:
        d["sileak"]["commit"] = commit
    with open(path, "w") as f:
        json.dump(d, f, indent=1)
        f.write("\n")
