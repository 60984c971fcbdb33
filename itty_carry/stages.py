# ------------------------------------------------------------------
# stages.py : restoring stages of kit cells and between carry cells
# ------------------------------------------------------------------

from pathlib import Path

KIT_CDL   = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
SUPPLIES  = {"VPWR", "VGND", "VPB", "VNB"}


class StageError(ValueError):
    pass


# ------------------------------------------------------------------
# restoring stages inside a kit cell, from its CDL
# ------------------------------------------------------------------

def subckt(text, name):
    """Pins and (drain, gate, source) of every device of one .SUBCKT."""
    lines = text.replace("\n+", " ").splitlines()
    head = [k for k, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", name]]
    if len(head) != 1:
        raise StageError(f"the kit's CDL holds no single .SUBCKT {name}")
    pins, devices = lines[head[0]].split()[2:], []
    for line in lines[head[0] + 1:]:
        words = line.split()
        if words[:1] == [".ENDS"]:
            return pins, devices
        if words and words[0][0] in "Mm":
            if len(words) < 6:
                raise StageError(f"{name}: cannot read the device line {line.strip()!r}")
            devices.append((words[1], words[2], words[3]))
    raise StageError(f"{name}: .SUBCKT has no .ENDS")


def depth(pins, devices, output):
    """Restoring stages from the inputs to the output: channel-connected
    groups of devices in series, counted along the longest chain."""
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for drain, _, source in devices:
        if drain not in SUPPLIES and source not in SUPPLIES:
            group[find(drain)] = find(source)
    driven = {find(net) for drain, _, source in devices for net in (drain, source) if net not in SUPPLIES}
    if find(output) not in driven:
        raise StageError(f"output {output} is driven by no device")

    readers = {}
    for drain, gate, source in devices:
        for net in (drain, source):
            if net not in SUPPLIES:
                readers.setdefault(find(net), set()).add(gate)
    memo = {}

    def stages(node, seen=()):
        if node in memo:
            return memo[node]
        if node in seen:
            raise StageError(f"the stages of output {output} form a loop")
        gates = readers.get(node, set())
        before = [stages(find(gate), seen + (node,)) for gate in gates if find(gate) in driven]
        memo[node] = 1 + max(before, default=0)
        return memo[node]

    return stages(find(output))


def kit_stages(kinds, cdl_path):
    """Restoring stages of each kit cell, read from the kit's CDL."""
    try:
        text = Path(cdl_path).read_text()
    except OSError as error:
        raise StageError(f"cannot read the kit's CDL: {error}") from error
    found = {}
    for kind in kinds:
        pins, devices = subckt(text, kind)
        outputs = [pin for pin in pins if pin not in SUPPLIES and any(pin in (d, s) for d, _, s in devices)]
        if len(outputs) != 1:
            raise StageError(f"{kind}: {len(outputs)} outputs, where a single-output cell was expected")
        found[kind] = depth(pins, devices, outputs[0])
    return found


# ------------------------------------------------------------------
# stages between carry cells
# ------------------------------------------------------------------

def carry_kinds(cells, stand_ins):
    """Every cell kind on the carry path: the catalogue's carry cells and the
    kit cells that stand in for them (stand_ins holds catalogue base names)."""
    kinds = {name for name, cell in cells.items() if "carry" in cell.path}
    kinds |= {cells[name].kit[0] for name in cells if name.rsplit("_", 1)[0] in stand_ins}
    return kinds


def between(module, carry, stages_of, cells, kit_outputs):
    """{instance: (stages, description)} of every restoring stage between two carry cells.

    A stand-in counts its stages past the first, which does the carry cell's
    work, and a kit cell between two carry cells counts all of its stages.
    """
    outputs = {kind: (set(cells[kind].outputs) if kind in cells else kit_outputs(kind))
               for kind in {instance.cell for instance in module.instances}}
    drivers = module.drivers(lambda kind: outputs[kind])

    found = {}
    for reader in (i for i in module.instances if i.cell in carry):
        for pin, net in reader.pins.items():
            if pin in outputs[reader.cell]:
                continue
            chain = []
            while net in drivers:
                driver, _ = drivers[net]
                if driver.cell in carry:
                    extra = stages_of(driver.cell) - 1 if driver.cell not in cells else 0
                    if extra:
                        found[driver.name] = (extra, f"{driver.name} ({driver.cell}) holds {extra} inner "
                                                     f"restoring stage{'s' if extra > 1 else ''} "
                                                     f"before {reader.name}")
                    for instance in chain:
                        count = stages_of(instance.cell)
                        found[instance.name] = (count, f"{instance.name} ({instance.cell}) lies between "
                                                       f"{driver.name} and {reader.name}")
                    break
                inputs = [n for p, n in driver.pins.items() if p not in outputs[driver.cell]]
                if driver.cell in cells or len(inputs) != 1:
                    break
                chain.append(driver)
                net = inputs[0]
    return found
