# ------------------------------------------------------------------
# abcread.py : ABC's read of a Liberty beside the kit's
# ------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

from itty_carry import kitchar

ABC = "yosys-abc"

LIBRARY = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)
CELL    = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)
# the cells that ABC takes from one file, and those it skips
READ    = re.compile(r'Library "([^"]+)" from "[^"]*" has (\d+) cells \((\d+) skipped')


def problems(liberty, beside=()):
    """ABC's complaints about one Liberty read after the files beside it,
    one line each; none where ABC takes every cell of the file."""
    liberty = Path(liberty)
    for path in (*map(Path, beside), liberty):
        if not path.is_file():
            return [f"{path}: no such Liberty"]
    text = liberty.read_text(errors="replace")
    library = LIBRARY.search(text)
    cells = CELL.findall(text)
    if not library or not cells:
        return [f"{liberty}: no library with a cell in it"]

    # ABC splits its command line at spaces, so the file is read from its
    # own folder and the kit's Liberty by its full path.
    files = [str(Path(path).resolve()) for path in beside] + [liberty.name]
    command = [ABC, "-c", "read_lib -w " + " ".join(files)]
    try:
        result = subprocess.run(command, cwd=liberty.parent, capture_output=True, text=True)
    except OSError as error:
        return [f"cannot run {ABC}: {error}"]
    output = (result.stdout + result.stderr).splitlines()

    found = [f"{liberty}: {line.strip()}" for line in output if "Cannot parse" in line]
    if result.returncode != 0:
        last = next((line.strip() for line in reversed(output) if line.strip()), "no output")
        found.append(f"{liberty}: {ABC} exited with {result.returncode}: {last}")
    reads = [match for line in output for match in READ.findall(line) if match[0] == library.group(1)]
    if not reads:
        found.append(f"{liberty}: ABC read no library {library.group(1)}")
    for _, taken, skipped in reads:
        if int(taken) != len(cells) or int(skipped):
            found.append(f"{liberty}: ABC took {taken} of its {len(cells)} cells")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.abcread")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--alone", action="store_true", help="read each file without the kit's tt Liberty")
    args = parser.parse_args(argv)
    beside = () if args.alone else (kitchar.kit_liberty(),)
    failed = [line for path in args.liberty for line in problems(path, beside)]
    for line in failed:
        print(f"abcread: FAIL {line}")
    if failed:
        return 1
    print(f"abcread: ABC reads {len(args.liberty)} Liberty files whole")
    return 0


if __name__ == "__main__":
    sys.exit(main())
