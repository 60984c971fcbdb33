# ------------------------------------------------------------------
# pending.py : project rows of signoff/pending against the catalogue
# ------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from itty_carry import catalog

KEY = re.compile(r"^(itc|itty):[\w./*-]+(:[\w./*-]+)?$")
FAULTS = ["gryi_pi_gj_swap", "polarity_level", "polarity_pathsim", "rise_fall_exchange"]


class PendingError(ValueError):
    pass


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error}") from error
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line!r}")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1]
    return rows


def check(rows, cells, library, faults):
    problems = []
    for name in cells:
        listed = f"itty:cell:{name}" in rows
        if name in library and listed:
            problems.append(f"itty:cell:{name} stands, but the cell is in the library list")
        if name not in library and not listed:
            problems.append(f"{name} is neither in the library list nor in signoff/pending")
    for key in rows:
        if key.startswith("itty:cell:") and key.split(":", 2)[2] not in cells:
            problems.append(f"{key} names no catalogue cell")
    for name in FAULTS:
        listed = f"itty:fault:{name}" in rows
        if (name in faults) == listed:
            problems.append(f"fault {name}: {'planted and listed' if listed else 'neither planted nor listed'}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the project's pending rows to the catalogue.")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/itc.toml")
    args = parser.parse_args(argv)
    try:
        rows = read(args.pending)
        config = tomllib.loads(Path(args.config).read_text())
        cells = catalog.load()
    except (PendingError, OSError, tomllib.TOMLDecodeError, catalog.CatalogError) as error:
        sys.exit(f"pending: {error}")
    faults = {Path(entry.get("patch", entry.get("name", ""))).stem for entry in config.get("fault", [])}
    problems = check(rows, cells, config["library"]["cells"], faults)
    for line in problems:
        print(f"pending: FAIL {line}")
    if problems:
        sys.exit(1)
    print(f"pending: {len(rows)} rows, each cell and fault accounted for")


if __name__ == "__main__":
    main()
