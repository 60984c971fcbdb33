# ------------------------------------------------------------------
# trial.py : lclayout trial and layout record for one cell
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from importlib import metadata
from pathlib import Path

from itty_carry.layout import finish, record
from itty_carry.layout.read import read_netlist
from itty_carry.layout.template import LayoutError

ROOT = Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------
# Trial settings
# ------------------------------------------------------------------

SEED               = 1
PLACE_CANDIDATES   = 4
ROUTE_ITERATIONS   = 250
SIGNAL_ROUTER      = "dijkstra"
PLACER             = "smt"
PLACE_RLIMIT       = 30_000_000   # Z3 resource count for each cell width tried
TRIAL_WIDTHS       = 3            # placer widths around the recorded arrangement

TECH        = "tech/sky130_lclayout.py"
LAUNCHER    = Path(__file__).with_name("launch.py")
MAGIC       = "magic/cell.tcl"
CONFIG      = "signoff/itc.toml"
TRIAL_BUILD = "build/trial"
GENERATOR   = "python -m itty_carry.layout.trial"
CHECKS      = ("drc", "lvs")

# lclayout tells nfets from pfets by the first letter of the model name
# and routes every port that is not a supply, so its copy of the netlist
# names the models NMOS and PMOS and ties the bodies to the rails.
MODELS = {
    "sky130_fd_pr__nfet_01v8":     "NMOS",
    "sky130_fd_pr__pfet_01v8_hvt": "PMOS",
}
BODIES = {"VNB": "VGND", "VPB": "VPWR"}


class TrialError(RuntimeError):
    pass


# ------------------------------------------------------------------
# lclayout
# ------------------------------------------------------------------


def lclayout_version():
    return metadata.version("lclayout")


def lclayout_netlist(source, target):
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if word not in BODIES]
            line = " ".join(words[:2] + ports)
        elif words[0][0] in "mM":
            if len(words) < 6 or words[5] not in MODELS:
                raise TrialError(f"{source}: device line not understood: {line}")
            nodes = [BODIES.get(word, word) for word in words[1:5]]
            line = " ".join([words[0], *nodes, MODELS[words[5]], *words[6:]])
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")


def effort():
    return {
        "place_max_candidates": PLACE_CANDIDATES,
        "route_max_iter":       ROUTE_ITERATIONS,
        "placer":               PLACER,
        "place_rlimit":         PLACE_RLIMIT,
        "signal_router":        SIGNAL_ROUTER,
    }


def trial_widths(netlist, sites=None, count=TRIAL_WIDTHS):
    """lclayout placer widths, in transistor columns, centred on the
    recorded arrangement. lclayout draws a placement of w columns w + 1
    sites wide, and places no fewer columns than the larger row has
    fingers."""
    least = max(sum(1 for f in netlist.fingers if f.kind == kind) for kind in "np")
    start = least if sites is None else max(least, sites - 1 - count // 2)
    return list(range(start, start + count))


def run_lclayout(cell, netlist, out_dir, widths, seed=SEED):
    """Run lclayout into out_dir at the given placer widths; return
    (ok, reason, seconds)."""
    out_dir = Path(out_dir)
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    mapped = f"{cell}.lclayout.sp"
    lclayout_netlist(netlist, out_dir / mapped)
    shutil.copyfile(ROOT / TECH, out_dir / Path(TECH).name)

    # The launcher takes lclayout's route order off memory addresses, and
    # lclayout runs from its own folder with relative names and a fixed
    # environment.
    command = [
        sys.executable, "-P", str(LAUNCHER), str(PLACE_RLIMIT), ",".join(map(str, widths)),
        "--cell", cell,
        "--netlist", mapped,
        "--tech", Path(TECH).name,
        "--output-dir", ".",
        "--placer", PLACER,
        "--signal-router", SIGNAL_ROUTER,
        "--place-max-candidates", str(PLACE_CANDIDATES),
        "--route-max-iter", str(ROUTE_ITERATIONS),
        "--log", "lclayout.log",
    ]
    environment = {"PYTHONHASHSEED": str(seed), "PATH": "/usr/bin:/bin", "LC_ALL": "C.UTF-8"}
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=out_dir, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise TrialError(f"cannot start lclayout: {error}") from error
    seconds = time.monotonic() - start
    (out_dir / "lclayout.stderr").write_text(result.stderr)

    gds = out_dir / f"{cell}.gds"
    if result.returncode == 0 and gds.is_file():
        return True, "", seconds
    return False, lclayout_failure(out_dir, result), seconds


def lclayout_failure(out_dir, result):
    text = ""
    log = out_dir / "lclayout.log"
    if log.is_file():
        text = log.read_text()
    errors = re.findall(r"ERROR: (.*)", text)
    warnings = re.findall(r"WARNING: (Failed to route.*|Routing failed.*)", text)
    if warnings:
        return f"{warnings[-1]}; {errors[-1]}" if errors else warnings[-1]
    widths = [int(w) for w in re.findall(r"Try cell width (\d+)", text)]
    if "Out of placement candidates" in result.stderr and widths:
        return (f"no placement at cell widths {min(widths)} to {max(widths)} "
                f"within the SMT placer's resource limit of {PLACE_RLIMIT:,}")
    if errors:
        return errors[-1]
    tail = result.stderr.strip().splitlines()
    return tail[-1] if tail else f"lclayout exited with {result.returncode} and wrote no GDS"


# ------------------------------------------------------------------
# Signoff report
# ------------------------------------------------------------------


def read_report(path, cell):
    """Return {check: [(item, status, text), ...]} for the cell, or raise."""
    path = Path(path)
    if not path.is_file():
        raise TrialError(f"signoff wrote no report at {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TrialError(f"{path} is not readable JSON: {error}") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise TrialError(f"{path} has no checks table")

    found = {}
    for check in CHECKS:
        entry = checks.get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise TrialError(f"{path}: check {check} is missing or has no items")
        items = []
        for item in entry["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise TrialError(f"{path}: check {check} holds an item without a name")
            name = item["name"]
            if name == cell or name.startswith(cell + ":") or name.startswith(cell + "/"):
                status = item.get("status")
                if not isinstance(status, str):
                    raise TrialError(f"{path}: {check}:{name} has no status")
                items.append((name, status, str(item.get("text", ""))))
        if not items:
            raise TrialError(f"{path}: check {check} says nothing of {cell}")
        found[check] = items
    return found


def short_reason(text):
    line = next((line.strip() for line in text.splitlines() if line.strip()), "")
    return line if len(line) <= 200 else line[:197] + "..."


def failures(found):
    failed = []
    for check in CHECKS:
        for name, status, text in found[check]:
            if status != "pass":
                failed.append({"item": f"{check}:{name}", "reason": short_reason(text) or status})
    return failed


# ------------------------------------------------------------------
# Layout record
# ------------------------------------------------------------------


def make_record(cell, outcome, failed, widths, arrangement=None, seed=SEED):
    """The trial's record. The generator's arrangement is carried from
    the committed record, because only make search changes it."""
    engine = "lclayout" if outcome == "clean" else "gdstk"
    data = {
        "generator":        GENERATOR,
        "cell":             cell,
        "engine":           engine,
        "lclayout_version": lclayout_version(),
        "seed":             seed,
        "effort":           effort(),
        "trial":            {"outcome": outcome, "widths": widths, "failed": failed},
    }
    if arrangement is not None:
        data["arrangement"] = arrangement
    return data


def record_from_report(cell, report_path, widths, arrangement=None, seed=SEED):
    failed = failures(read_report(report_path, cell))
    outcome = "failed signoff" if failed else "clean"
    return make_record(cell, outcome, failed, widths, arrangement, seed)


def committed(cell):
    """The committed record of the cell, or None for a new cell."""
    path = ROOT / record.COMMITTED / f"{cell}.json"
    return record.read(path) if path.exists() else None


# ------------------------------------------------------------------
# Trial
# ------------------------------------------------------------------


def folders(cell):
    work = ROOT / TRIAL_BUILD / cell
    return work, work / "gds", work / "lef"


def report_path(cell):
    return ROOT / "build" / "signoff" / f"itc-trial-{cell}" / "report.json"


def signoff(cell):
    """signoff's drc and lvs on the trial views of one cell. Each trial has
    its own views and run folder, so trials can run side by side; the
    other cells of the library list have no trial views there and fail,
    which the record leaves out."""
    report = report_path(cell)
    if report.exists():
        report.unlink()
    work, gds_dir, lef_dir = folders(cell)
    command = [
        "signoff", "run", CONFIG, "--only", ",".join(CHECKS),
        "-D", f"run=-trial-{cell}",
        "-D", f"gds={gds_dir.relative_to(ROOT)}", "-D", f"lef={lef_dir.relative_to(ROOT)}",
    ]
    print("trial: " + " ".join(command))
    with open(work / "signoff.log", "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # A failing verdict exits 1 and is read from the report. Any other
    # exit is a run that could not be judged.
    if result.returncode not in (0, 1):
        raise TrialError(f"signoff exited with {result.returncode} (see {work / 'signoff.log'})")
    return report


def trial(cell):
    netlist = ROOT / "build" / "layout" / cell / f"{cell}.sp"
    if not netlist.is_file():
        raise TrialError(f"no layout netlist at {netlist.relative_to(ROOT)}")
    work, gds_dir, _ = folders(cell)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    previous = committed(cell) or {}
    arrangement = previous.get("arrangement")
    sites = arrangement.get("sites") if isinstance(arrangement, dict) else None
    widths = trial_widths(read_netlist(netlist, cell), sites)
    ok, reason, seconds = run_lclayout(cell, netlist, work / "lclayout", widths)
    print(f"trial: lclayout {'made' if ok else 'did not make'} {cell} at widths "
          f"{widths[0]} to {widths[-1]} in {seconds:.1f} s")
    if not ok:
        print(f"trial: {reason}")
        failed = [{"item": "lclayout", "reason": reason}]
        return make_record(cell, "no layout", failed, widths, arrangement)

    raw_dir = work / "layout" / cell
    raw_dir.mkdir(parents=True)
    finish.finish(str(work / "lclayout" / f"{cell}.gds"), cell, str(raw_dir / f"{cell}.gds"))
    shutil.copyfile(netlist, raw_dir / f"{cell}.sp")
    magic_views(cell, work)
    finished = gds_dir / f"{cell}.gds"
    if not finished.is_file():
        raise TrialError(f"no trial GDS at {finished.relative_to(ROOT)}")
    return record_from_report(cell, signoff(cell), widths, arrangement)


def magic_views(cell, work):
    # Magic writes the .mag, GDS and LEF of the trial in its own folder,
    # as it does for a built cell under build.
    command = [
        "magic", "-dnull", "-noconsole",
        "-rcfile", os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"),
        MAGIC,
    ]
    environment = dict(os.environ, CELL=cell, BUILD=str(work.relative_to(ROOT)))
    log = work / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TrialError(f"Magic failed on {cell} (see {log.relative_to(ROOT)})")
    print(f"trial: Magic wrote the views of {cell} under {work.relative_to(ROOT)}")


def draw(cell, out):
    """The lclayout engine of make cell: lclayout and the finishing step alone."""
    netlist = ROOT / "build" / "layout" / cell / f"{cell}.sp"
    widths = (committed(cell) or {}).get("trial", {}).get("widths")
    if not widths:
        raise TrialError(f"the layout record of {cell} names no lclayout widths; run make trial CELL={cell}")
    ok, reason, _ = run_lclayout(cell, netlist, netlist.parent / "lclayout", widths)
    if not ok:
        raise TrialError(f"lclayout did not make {cell}: {reason}")
    finish.finish(str(netlist.parent / "lclayout" / f"{cell}.gds"), cell, str(out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.layout.trial")
    parser.add_argument("cell")
    parser.add_argument("--draw", metavar="GDS", help="draw the raw layout only, with no trial")
    args = parser.parse_args(argv)
    try:
        if args.draw:
            draw(args.cell, args.draw)
            return 0
        data = trial(args.cell)
    except (TrialError, finish.FinishError, LayoutError) as error:
        print(f"trial: {error}", file=sys.stderr)
        return 2
    path = ROOT / record.BUILT / f"{args.cell}.json"
    record.write(data, path)
    print(f"trial: {args.cell} engine {data['engine']} ({data['trial']['outcome']}) -> {path.relative_to(ROOT)}")
    for item in data["trial"]["failed"]:
        print(f"trial:   {item['item']}: {item['reason']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
