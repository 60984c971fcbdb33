# ------------------------------------------------------------------
# bench.py : mid-table rise/fall bench of one cell
# ------------------------------------------------------------------

from dataclasses import dataclass

from itty_carry import netlist, spice

# ------------------------------------------------------------------
# table point and band
# ------------------------------------------------------------------

TRANSITION  = 0.122474e-9        # 20% to 80%, mid-table index_1
LOAD        = 0.0060896510e-12   # sky130_fd_sc_hd__a21oi_1 index_2, fourth point
EDGE_START  = 0.1e-9
WINDOW      = 3e-9
TIME_STEP   = 1e-12
BAND        = (0.85, 1.15)


class BenchError(spice.SimulationError):
    pass


def in_band(ratio, band=BAND):
    return band[0] <= ratio <= band[1]


def typical():
    return spice.named_corners(["tt"])[0]


# ------------------------------------------------------------------
# arcs
# ------------------------------------------------------------------

@dataclass
class Arc:
    name: str
    rise: float
    rise_probe: spice.Probe
    fall: float
    fall_probe: spice.Probe

    @property
    def ratio(self):
        return self.rise / self.fall


def probes(cell):
    """The cell's probes, output by output."""
    found = spice.probes(cell)
    return sorted(found, key=lambda probe: cell.outputs.index(probe.output))


def label(cell, probe):
    """The edge and the held inputs of the probe's output, as the sizing report gives them."""
    values = dict(probe.event.state) | {probe.event.pin: probe.event.edge}
    return " ".join(f"{pin}={values[pin]}" for pin in cell.support(probe.output) if pin in values)


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def subcircuit(cell):
    # The kit's fets are subcircuits, so every device line becomes an X instance.
    return [("X" + line if line.startswith("M") else line)
            for line in netlist.schematic(cell).splitlines()]


def stimulus(cell, found, supply, load, transition=TRANSITION):
    """One instance a probe, its input ramp and a load on every output."""
    ramp = transition / 0.6
    lines = []
    for index, probe in enumerate(found):
        event = probe.event
        nets = {pin: ("vdd" if value else "0") for pin, value in event.state}
        nets[event.pin] = f"in{index}"
        outputs = [f"out{index}_{pin}" for pin in cell.outputs]
        first, last = ("0", supply) if event.edge == "rise" else (supply, "0")
        lines.append(f"X{index} {' '.join(nets[p] for p in cell.inputs)} 0 0 vdd vdd "
                     f"{' '.join(outputs)} {cell.name}")
        lines.append(f"V{index} in{index} 0 PWL(0 {first} {EDGE_START:.6g} {first} "
                     f"{EDGE_START + ramp:.6g} {last})")
        lines += [f"C{index}_{pin} {net} 0 {load}" for pin, net in zip(cell.outputs, outputs)]
    return lines


def transient(found, transition=TRANSITION, window=WINDOW):
    """The transient and each probe's delay from the input's to the output's midpoint."""
    stop = EDGE_START + transition / 0.6 + window
    lines = ["set num_threads=1", f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}",
             "let half = 0.5 * v(vdd)[0]"]
    for index, probe in enumerate(found):
        lines.append(f"meas tran d{index} trig v(in{index}) val=$&half {probe.event.edge}=1 "
                     f"targ v(out{index}_{probe.output}) val=$&half {probe.swing}=last")
    return lines


def deck(cell, found, model_path, corner, load=LOAD, transition=TRANSITION, window=WINDOW, circuit=None):
    lines = [f"* {cell.name} rise/fall bench at {corner.name}",
             f".lib {model_path} {corner.process}",
             f".temp {corner.temp:g}",
             ""]
    lines += circuit if circuit is not None else subcircuit(cell)
    lines += ["", f"Vdd vdd 0 {corner.vdd:g}"]
    lines += stimulus(cell, found, f"{corner.vdd:g}", f"{load:.10g}", transition)
    lines += ["", ".control"] + transient(found, transition, window)
    lines += [f'echo "delay {index} $&d{index}"' for index in range(len(found))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------

def delays(output, count):
    values = []
    for index, text in enumerate(spice.printed(output, "delay", count)):
        value = spice.number(text, f"delay {index}")
        if value <= 0:
            raise BenchError(f"delay {index} is {value}, not a positive time")
        values.append(value)
    return values


def arcs(found, values):
    """The slowest rise and the slowest fall of every arc."""
    if len(found) != len(values):
        raise BenchError(f"{len(values)} delays for {len(found)} probes")
    slowest = {}
    for probe, value in zip(found, values):
        edges = slowest.setdefault(probe.arc, {})
        if probe.swing not in edges or value > edges[probe.swing][0]:
            edges[probe.swing] = (value, probe)
    table = []
    for name, edges in slowest.items():
        if set(edges) != {"rise", "fall"}:
            raise BenchError(f"arc {name} has no {'rise' if 'rise' not in edges else 'fall'} probe")
        table.append(Arc(name, *edges["rise"], *edges["fall"]))
    return table


def simulate(cell, folder, corner=None, load=LOAD, transition=TRANSITION, window=WINDOW, circuit=None):
    corner = corner or typical()
    found = probes(cell)
    text = deck(cell, found, spice.models(), corner, load, transition, window, circuit)
    try:
        result = spice.run(folder, "bench.sp", text)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    try:
        return arcs(found, delays(result.output, len(found)))
    except spice.SimulationError as error:
        raise BenchError(f"{error}, see {result.log}") from None
