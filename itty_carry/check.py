# ------------------------------------------------------------------
# check.py : sign-off configuration of one library cell
# ------------------------------------------------------------------

import argparse
import json
import sys
import tomllib
from pathlib import Path

GENERATOR = "python -m itty_carry.check"
CONFIG    = "signoff/itc.toml"


class CheckError(ValueError):
    pass


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    raise CheckError(f"cannot write {item!r} as a TOML value")


def table(name, entries):
    width = max(len(key) for key in entries)
    return [f"[{name}]"] + [f"{key:<{width}} = {value(entries[key])}" for key in entries]


def configuration(path, cell):
    """The library's configuration with the cell as its only library cell.

    The limits, the variables and the library's views are the library's own,
    so the cell is judged as a whole run judges it. The benches, the corners'
    Liberty, the committed views and the planted faults are left out, since
    they stand on every cell.
    """
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    library = data.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise CheckError(f"{path} has no [library] table with a cells list")
    if cell not in library["cells"]:
        raise CheckError(f"{cell} is not in the library list of {path}")
    included = data.get("include")
    included = [included] if isinstance(included, str) else included
    limits = [name for name in included or [] if isinstance(name, str) and name.endswith(".limits.toml")]
    if len(limits) != 1:
        raise CheckError(f"{path} includes no single limits file")

    lines = [f"# {cell} alone, written by {GENERATOR} from {path}",
             f"include = {value(limits[0])}",
             f"name    = {value('itc-check-' + cell)}"]
    if isinstance(data.get("vars"), dict) and data["vars"]:
        lines += [""] + table("vars", data["vars"])
    lines += [""] + table("library", library | {"cells": [cell]})
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Write the sign-off configuration of one library cell.")
    parser.add_argument("cell")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(configuration(args.config, args.cell))
    except CheckError as error:
        sys.exit(f"check: {error}")


if __name__ == "__main__":
    main()
