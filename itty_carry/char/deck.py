# ------------------------------------------------------------------
# deck.py : characterisation deck of one cell and corner
# ------------------------------------------------------------------

from itty_carry.char import GENERATOR, CharError
from itty_carry.spice import probes, states


# ------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------

DELAY_SHARE = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8

# The ramp starts after EDGE. Two transients drive the fastest ramp into the
# least and the largest load, each for CALIBRATION_TIME plus
# CALIBRATION_RATE for each pF past the ramp's end, and find the latest time
# after the ramp's start at which an output comes within SETTLED / 2 of its
# rail. Each table point then runs SETTLE_TIME plus SETTLE_MARGIN times that
# settling time, taken on a straight line through the two loads, past its
# own ramp's end, and every output must lie within SETTLED of its rail at
# the stop, or the session fails. The largest time step is STEP_SHARE of
# the ramp plus STEP_RATE for each pF, so that it follows the output's edge.
EDGE             = 0.02          # ns
CALIBRATION_TIME = 5.0           # ns
CALIBRATION_RATE = 300.0         # ns/pF
SETTLE_TIME      = 0.1           # ns
SETTLE_MARGIN    = 1.25
SETTLED          = 0.02          # share of the swing
STEP_SHARE       = 0.03
STEP_RATE        = 20.0          # ns/pF
STEP_LEAST       = 0.001         # ns
STEP_MOST        = 0.02          # ns


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def time_step(slew, load, scale=1.0):
    """Largest time step of one table point, in ns."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return scale * min(STEP_MOST, max(STEP_LEAST, STEP_SHARE * (ramp + STEP_RATE * load)))


def window(slew):
    """Ramp length, input midpoint and the stop time without settling, in ns."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return ramp, EDGE + ramp / 2, EDGE + ramp + SETTLE_TIME


def ramp_points(edge, vdd, slew):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return f"0 {first:g} {EDGE:g}n {first:g} {EDGE + ramp:.6g}n {last:g}"


SUPPLIES    = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}


def instance(cell, name, supply, nets):
    mapped = []
    for port in cell.ports:
        if port in nets:
            mapped.append(nets[port])
        elif port in SUPPLIES:
            mapped.append(supply if SUPPLIES[port] == "supply" else "0")
        else:
            raise CharError(f"{cell.name}: port {port} is neither a pin nor a supply")
    return f"X{name} {' '.join(mapped)} {cell.name}"


def level(vdd, value):
    return f"0 {vdd if value else 0:g} 1n {vdd if value else 0:g}"


def deck(cell, corner, circuit, model_path, grid, scale=1.0):
    found = probes(cell)
    slews, loads = grid
    vdd = corner.vdd
    lines = [f"* {cell.name} characterisation at {corner.liberty}, written by {GENERATOR}",
             f".lib {model_path} {corner.process}",
             f".temp {corner.temp:g}",
             ".options klu",
             ""]
    lines += circuit
    lines.append("")

    # one instance a probe, with its own supply and a source on every input
    for k, probe in enumerate(found):
        event = probe.event
        lines.append(f"* probe {k}: {event.label(cell.inputs)}, load on {probe.output}")
        nets = {pin: f"i{k}_{pin}" for pin in cell.inputs}
        nets |= {output: f"o{k}_{output}" for output in cell.outputs}
        lines.append(f"Vs{k} s{k} 0 {vdd:g}")
        lines.append(instance(cell, k, f"s{k}", nets))
        lines.append(f"Vi{k} i{k}_{event.pin} 0 PWL({ramp_points(event.edge, vdd, slews[0])})")
        lines += [f"Vp{k}_{pin} i{k}_{pin} 0 PWL({level(vdd, value)})" for pin, value in event.state]
        lines += [f"C{k}_{output} o{k}_{output} 0 {loads[0]:g}p" for output in cell.outputs]
    lines += ["", ".control", "set num_threads=1"]

    # leakage of every input state, as many states an operating point as there are probes
    def source(k, pin):
        return f"vi{k}" if pin == found[k].event.pin else f"vp{k}_{pin}"

    every = states(cell)
    for first in range(0, len(every), len(found)):
        for k, state in enumerate(every[first:first + len(found)]):
            lines += [f"alter @{source(k, pin)}[pwl] = [ {level(vdd, value)} ]" for pin, value in state.items()]
        lines.append("op")
        lines += [f'echo "leak {first + k} $&vs{k}#branch"'
                  for k in range(len(every[first:first + len(found)]))]
    for k, probe in enumerate(found):
        lines += [f"alter @vp{k}_{pin}[pwl] = [ {level(vdd, value)} ]" for pin, value in probe.event.state]

    # settling time, from the fastest ramp into the least and the largest load
    half, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    ramp, _, _ = window(slews[0])
    # The settling time needs no fine step, so these two runs take the largest.
    step = STEP_MOST * scale
    for name, load in (("least", loads[0]), ("largest", loads[-1])):
        lines.append(f"* settling: slew {slews[0]:g} ns, load {load:g} pF")
        for k, probe in enumerate(found):
            lines.append(f"alter @vi{k}[pwl] = [ {ramp_points(probe.event.edge, vdd, slews[0])} ]")
            lines.append(f"alter c{k}_{probe.output} = {load * 1e-12:.6g}")
        stop = EDGE + ramp + CALIBRATION_TIME + CALIBRATION_RATE * load
        lines.append(f"tran {step:g}n {stop:.6g}n 0 {step:g}n")
        for k, probe in enumerate(found):
            level_ = (1 - SETTLED / 2) * vdd if probe.swing == "rise" else SETTLED / 2 * vdd
            lines.append(f"meas tran t{k} when v(o{k}_{probe.output})={level_:g} {probe.swing}=last")
            lines.append(f'echo "settling {name} {k} $&t{k}"')
        lines.append("compose settled values " + " ".join(f"$&t{k}" for k in range(len(found))))
        lines.append(f"let latest = vecmax(settled) - {EDGE * 1e-9:.6g}")
        lines.append(f'set {name} = "$&latest"')
        lines.append(f'echo "settled {name} ${name}"')
    spread = loads[-1] - loads[0]
    lines.append(f"let rate = ($largest - $least) / {spread:.6g}" if spread > 0 else "let rate = 0")
    lines.append('set rate = "$&rate"')

    # one transient a table point
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            ramp, middle, base = window(slew)
            step = time_step(slew, load, scale)
            lines.append(f"* point {i} {j}: slew {slew:g} ns, load {load:g} pF")
            for k, probe in enumerate(found):
                lines.append(f"alter @vi{k}[pwl] = [ {ramp_points(probe.event.edge, vdd, slew)} ]")
                lines.append(f"alter c{k}_{probe.output} = {load * 1e-12:.6g}")
            lines.append(f"let stop = {base * 1e-9:.6g} + {SETTLE_MARGIN:g} * ($least + $rate * {load - loads[0]:.6g})")
            lines.append(f'echo "stop {i} {j} $&stop"')
            lines.append(f"tran {step:g}n $&stop 0 {step:g}n")
            for k, probe in enumerate(found):
                event, out = probe.event, f"o{k}_{probe.output}"
                lines += [
                    f"meas tran d{k} trig v(i{k}_{event.pin}) val={half:g} {event.edge}=1 "
                    f"targ v({out}) val={half:g} {probe.swing}=last",
                    f"meas tran a{k} when v({out})={low:g} {probe.swing}=last",
                    f"meas tran b{k} when v({out})={high:g} {probe.swing}=last",
                    f"meas tran q{k} integ i(vs{k}) from=0",
                    f"meas tran c{k} integ i(vi{k}) from=0",
                    f"meas tran e{k} find i(vs{k}) at={EDGE:g}n",
                    f"let f{k} = i(vs{k})[length(i(vs{k})) - 1]",
                ]
                lines += [f"let v{k}_{output} = v(o{k}_{output})[length(v(o{k}_{output})) - 1]"
                          for output in cell.outputs]
                values = " ".join([f"$&{name}{k}" for name in "dabqcef"]
                                  + [f"$&v{k}_{output}" for output in cell.outputs])
                lines.append(f'echo "point {i} {j} {k} {values}"')
            for k, probe in enumerate(found):
                lines.append(f"alter c{k}_{probe.output} = {loads[0] * 1e-12:.6g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", found
