# ------------------------------------------------------------------
# targets.py : target 3, held to its pending row
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from itty_carry import adder, catalog, kitchar, pending, stages, structural

GENERATOR = "python -m itty_carry.targets"
ROW       = "itty:target:polarity/{name}"


# ------------------------------------------------------------------
# the pending row
# ------------------------------------------------------------------

def judge(count, rows, name):
    """Faults of the pending row against the count of stages."""
    key = ROW.format(name=name)
    if count and key not in rows:
        return [f"{count} restoring stages between carry cells, and {key} is not in signoff/pending"]
    if not count and key in rows:
        return [f"no restoring stage between carry cells, but {key} stands in signoff/pending"]
    if count:
        stated = re.match(r"(\d+) restoring stages? ", rows[key])
        if not stated:
            return [f"{key} does not begin with its count of restoring stages"]
        if int(stated.group(1)) != count:
            return [f"{key} states {stated.group(1)} restoring stages, and the netlist holds {count}"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Count restoring stages between carry cells.")
    parser.add_argument("--rtl", default="rtl/ks16.v")
    parser.add_argument("--name", default="ks16")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--cdl", default=str(Path(os.environ.get("PDK_ROOT", "")) / stages.KIT_CDL))
    args = parser.parse_args(argv)

    try:
        cells = catalog.load()
        module = structural.load(args.rtl)
        found = adder.restoring(module, cells, args.cdl)
        rows = pending.read(args.pending)
    except (stages.StageError, structural.NetlistError, catalog.CatalogError, pending.PendingError,
            kitchar.KitError) as error:
        sys.exit(f"targets: {error}")

    count = sum(value for value, _ in found)
    print(f"targets: {args.name}: {count} restoring stages between carry cells")
    for _, text in found:
        print(f"targets:   {text}")
    faults = judge(count, rows, args.name)
    for line in faults:
        print(f"targets: FAIL {line}")
    if faults:
        sys.exit(1)


if __name__ == "__main__":
    main()
