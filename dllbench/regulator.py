"""The regulator's loaded operating point, from which every run that holds it starts."""

import re
import sys
from pathlib import Path

from . import ngspice
from .ngspice import SimulationError

VREF = 0.6
IREF = 20e-6
LINE_STAGES = "dll_line"


def _pass_devices(netlist_text):
    """PMOS devices of dll_ldo whose drain is vreg or vrep, as {drain: [(name, fins)]}."""
    match = re.search(r"^\.subckt dll_ldo .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("dll_ldo is not in the bench's netlist")
    devices = {"vreg": [], "vrep": []}
    for line in match[0].splitlines():
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("n") or "pmos" not in words[5].lower():
            continue
        drain = words[1].lower()
        if drain in devices:
            found = re.search(r"\bnfin=(\d+)", line, re.IGNORECASE)
            if not found:
                raise SimulationError(f"dll_ldo device {words[0]} has no nfin")
            devices[drain].append((words[0].lower(), int(found[1])))
    if not devices["vreg"] or not devices["vrep"]:
        raise SimulationError(f"dll_ldo: no PMOS pass device on vreg or vrep ({devices})")
    return devices


def pass_ratio(netlist_text):
    """Fins of the main pass device over those of the replica's, read from dll_ldo as simulated."""
    devices = _pass_devices(netlist_text)
    return sum(fins for _, fins in devices["vreg"]) / sum(fins for _, fins in devices["vrep"])


def line_current_vectors(netlist_text, instance="xldo"):
    """Drain-current vectors of the main pass devices, whose sum is the current into vreg."""
    return [f"@n.{instance}.{name}[ideff]" for name, _ in _pass_devices(netlist_text)["vreg"]]


def _code_drivers(prefix, source, bits, vss="0"):
    """Kit inverter pairs from the register outputs, as dll_analog drives its codes."""
    lines = []
    for j in range(bits):
        lines += [f"x{prefix}b{j} {vss} vdd {source}{j} {prefix}b{j} INVx1_ASAP7_75t_L",
                  f"x{prefix}d{j} {vss} vdd {prefix}b{j} {prefix}{j} INVx2_ASAP7_75t_L"]
    return lines


def bias_lines(vdd, coarse, fine, refs, missing_stages):
    """Codes through the IP's drivers (fd* for the line's banks, fl* for the replica's), dll_dac and
    dll_ldo, for a block bench that holds some line stages. Those stages take their supply from vst,
    and a current-controlled source draws missing_stages times their current from vreg for the
    stages of the line that the bench doesn't hold."""
    lines = [f"vc{j} c{j} 0 {vdd * (coarse >> j & 1):.6g}" for j in range(5)]
    lines += [f"vf{j} f{j} 0 {vdd * (fine >> j & 1):.6g}" for j in range(6)]
    lines += _code_drivers("cd", "c", 5) + _code_drivers("fd", "f", 6) + _code_drivers("fl", "f", 6)
    lines += ["xdac iref cd0 cd1 cd2 cd3 cd4 en vbn vdd 0 dll_dac",
              f"xldo vdd vref vbn {refs} fl0 fl1 fl2 fl3 fl4 fl5 en vreg 0 dll_ldo",
              "vsense vreg vst 0", f"Fmissing vreg 0 vsense {missing_stages:.6g}"]
    return lines


# Newton, gmin stepping and source stepping as usual, and a step of 0 deselects the transient.
QUICK_OP = "optran 1 1 1 0 1n 0"


def op_deck(vdd, coarse, fine, line_current, replica_current, guess=None, option=None, quick=False):
    """dll_ldo and dll_dac at one code with the line and the replica branch as DC loads, clock held low.

    guess goes in as .nodeset, option is one more simulator option (noopiter), and quick leaves out
    the transient operating point that ngspice tries last, so a failure costs seconds, not minutes."""
    lines = ["* regulator operating point under the line's load", *ngspice.header_lines(),
             "vdd vdd 0 {vdd}", f"vref vref 0 {VREF}", f"iiref iref 0 {IREF}", "ven en 0 {vdd}",
             "vckp ckp 0 0", "vckn ckn 0 {vdd}", "xclkin ckp ckn refp refn refc vdd 0 dll_clkin"]
    lines += [f"vc{j} c{j} 0 {vdd * (coarse >> j & 1):.6g}" for j in range(5)]
    lines += [f"vf{j} f{j} 0 {vdd * (fine >> j & 1):.6g}" for j in range(6)]
    lines += _code_drivers("cd", "c", 5) + _code_drivers("fl", "f", 6)
    lines += ["xdac iref cd0 cd1 cd2 cd3 cd4 en vbn vdd 0 dll_dac",
              "xldo vdd vref vbn refp refn fl0 fl1 fl2 fl3 fl4 fl5 en vreg 0 dll_ldo",
              f"iline vreg 0 {line_current:.6g}",
              f"ireplica xldo.vrep 0 {replica_current:.6g}"]
    if option:
        lines.append(f".options {option}")
    if guess:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()))
    lines += [".control", *([QUICK_OP] if quick else []), "op", "print all", ".endc", ".end"]
    return "\n".join(lines)


_NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d\.?\d*[eE][-+]?\d+)\s*$")


def read_op(log):
    """Node voltages printed by 'print all', branch currents left out."""
    text = Path(log).read_text(errors="replace")
    nodes = {}
    for line in text.splitlines():
        match = _NODE.match(line)
        if match and "#branch" not in match[1]:
            nodes[match[1].lower()] = float(match[2])
    for needed in ("vreg", "vbn", "vdd", "xldo.vrep"):
        if needed not in nodes:
            raise SimulationError(f"{log}: the operating point has no {needed}")
    return nodes


# The replica's fine bank carries no DC current, so its code does not move the solution. At ff
# with every bit low the banks' MOS capacitors leave the matrix singular, and at fine 32 they do
# not, so the operating point is always taken at fine 32.
OP_FINE = 32


def held_levels(deck, vdd):
    """Nodes that one of the deck's voltage sources holds against ground, with their levels."""
    held = {}
    for line in deck.lower().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].startswith("v") or words[2] not in ("0", "gnd"):
            continue
        level = words[-1] if len(words) == 4 else " ".join(words[3:])
        if level == "{vdd}":
            held[words[1]] = vdd
            continue
        try:
            held[words[1]] = float(level.removeprefix("dc").strip())
        except ValueError:
            raise SimulationError(f"source {words[0]} holds {words[1]} at {level!r}, not a DC level") from None
    return held


# The Newton solve of this deck from the all-zero start is down to chance. With vrep at 0 V every
# device round the replica's outputs is off, so those nodes float and the matrix is near singular;
# at ss, -40 C and 0.665 V no coarse code converged by any means. A transient has no such problem,
# because every node's capacitance holds it, and a DC solve seeded with every node of a settled
# transient lands at once. So each corner starts once from rest, and later codes at the same corner
# start from the last state there by a short transient in which the codes switch and the loads
# ramp to their new values.
# At a 5 ps step the run from rest stopped at iref within 50 ps at tt and ff, so it steps at 1 ps
# until the loads have ramped in and vreg is up (3.7 ns at tt, 8.3 ns at ss). After the loads ramp
# in, vreg returns with a 5.6 ns time constant at ff, which sets the 30 ns in all; the last 20 ns
# go on from the first 10 ns's end at the startup deck's step, as a later code's start does.
REST_NS = 10.0
REST_STEP_PS = 1.0
REST_SETTLE_NS = 20.0
LOAD_AT_NS = 2.0
LOAD_RAMP_NS = 2.0
STARTUP_NS = 10.0
STARTUP_STEP_PS = 100.0
CURRENT_RAMP_NS = 1.0

# written points of a transient's end
END_WINDOW_NS = 2.0
END_POINT_PS = 100.0

# vreg's span over the end window, and the solve against the transient's end
SETTLED_V = 1e-3
LANDED_V = 3e-3

# The DAC's supply filters start charged, as it is once the rail is up before the enables rise.
# From 0 V its 10 ns time constant would set the length of the run, and the reference's sink
# drags iref below ground while it charges.
REST_SUPPLIES = ("xdac.vddf", "xdac.vddt")

_states = {}


def _ramp_loads(lines, loads, at_ns, ramp_ns):
    """lines with the line's and the replica's sinks as ramps, loads being {source: (before, after)}."""
    ramped = []
    for line in lines:
        words = line.split()
        if words and words[0] in loads:
            before, after = loads[words[0]]
            points = f"0 {before:.6g}" + (f" {at_ns:g}n {before:.6g}" if at_ns else "")
            line = f"{words[0]} {words[1]} 0 pwl({points} {at_ns + ramp_ns:g}n {after:.6g})"
        ramped.append(line)
    return ramped


def _transient(lines, vdd, start, stop_ns, max_step_ps, raw):
    """The deck as a transient under uic from start, which writes its last END_WINDOW_NS to raw."""
    # Every held node is set too, at its source's level: one left out starts at 0 V, and en at 0 V
    # disables the DAC and the regulator for the first step, which throws iref above vdd.
    held = held_levels("\n".join(lines), vdd)
    start = {node: value for node, value in start.items() if node not in held} | held
    control = lines.index(".control")
    lines = lines[:control] + [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()),
                               ".options interp"] + lines[control:]

    control = lines.index(".control")
    window = min(END_WINDOW_NS, stop_ns / 2)
    run = [f"tran {END_POINT_PS:g}p {stop_ns:g}n {stop_ns - window:g}n {max_step_ps:g}p uic",
           "set filetype=ascii", f"write {raw}"]
    return "\n".join(lines[:control + 1] + run + lines[lines.index(".endc"):])


def rest_deck(vdd, coarse, fine, line_current, replica_current, raw):
    """op_deck as a transient from rest: every node at 0 V but the held ones and the DAC's filtered
    supply, and the loads ramped in once vreg is up, so that no sink drags an unpowered vreg below ground."""
    lines = op_deck(vdd, coarse, fine, line_current, replica_current).splitlines()
    lines = _ramp_loads(lines, {"iline": (0.0, line_current), "ireplica": (0.0, replica_current)},
                        LOAD_AT_NS, LOAD_RAMP_NS)
    return _transient(lines, vdd, {node: vdd for node in REST_SUPPLIES}, REST_NS, REST_STEP_PS, raw)


def startup_deck(vdd, coarse, fine, line_current, replica_current, state, raw, stop_ns=STARTUP_NS):
    """op_deck as a transient from state (nodes, line current, replica current) that writes its
    last nodes to raw."""
    nodes, from_line, from_replica = state
    lines = op_deck(vdd, coarse, fine, line_current, replica_current).splitlines()
    lines = _ramp_loads(lines, {"iline": (from_line, line_current), "ireplica": (from_replica, replica_current)},
                        0.0, CURRENT_RAMP_NS)
    return _transient(lines, vdd, nodes, stop_ns, STARTUP_STEP_PS, raw)


def read_raw_end(path, stop_s, settled_v=None):
    """Node voltages at the last point of an ASCII raw file, which must reach stop_s. With
    settled_v, vreg must also span no more than that over the file's points."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None
    if count < 2 or names[0] != "time" or not values or len(values) % (count + 1):
        raise SimulationError(f"{path}: {len(values)} values for {count} variables")
    try:
        points = [[float(value) for value in values[first + 1:first + count + 1]]
                  for first in range(0, len(values), count + 1)]
    except ValueError:
        raise SimulationError(f"{path}: a point is not numbers") from None
    last = points[-1]
    if last[0] < stop_s * (1 - 1e-6):
        raise SimulationError(f"{path}: the transient ends at {last[0]:.4g} s, short of {stop_s:.4g} s")

    nodes = {}
    for name, value in zip(names[1:], last[1:]):
        match = re.fullmatch(r"v\(([^()#]+)\)", name.lower())
        if match:
            nodes[match[1]] = value
    for needed in ("vreg", "vbn", "vdd", "xldo.vrep"):
        if needed not in nodes:
            raise SimulationError(f"{path}: the transient has no {needed}")

    if settled_v is not None:
        column = [name.lower() for name in names].index("v(vreg)")
        vreg = [point[column] for point in points]
        if len(vreg) < 2:
            raise SimulationError(f"{path}: one point is too few to judge the settling")
        if max(vreg) - min(vreg) > settled_v:
            raise SimulationError(f"{path}: vreg spans {1e3 * (max(vreg) - min(vreg)):.2f} mV over its last "
                                  f"{1e9 * (last[0] - points[0][0]):.2f} ns, not settled")
    return nodes


def _state_key(corner):
    return (str(corner.header), str(corner.netlist), corner.vdd, corner.temp)


def operating_point(corner, coarse, line_current, folder, name="regulator_op", guess=None):
    """Start values for the regulator and the DAC at this coarse code with the line drawing line_current (A).

    The replica branch draws the line's current over the pass ratio, so vrep and vreg both sit
    near vref as they will once the line runs. The first call at a corner starts from rest and
    later ones from the corner's last state, each by a transient whose last point seeds every node
    of the DC solve. guess is not used, since the kept state serves. Returns the nodes of xldo
    and xdac and the nets vreg, vbn, iref and vdd."""
    fine = OP_FINE
    if not 0 < line_current < 0.1:
        raise SimulationError(f"line current {line_current!r} A is not a running line's")
    ratio = pass_ratio(ngspice.netlist_text())
    replica_current = line_current / ratio
    key = _state_key(corner)
    before = ngspice.cpu_seconds()

    def transient(part, text, stop_ns, settled_v=None):
        """Run one start transient, whose deck writes {name}_{part}.raw, and return its last point's nodes."""
        try:
            ngspice.run_deck(text, f"{name}_{part}", folder)
            return read_raw_end(Path(folder) / f"{name}_{part}.raw", stop_ns * 1e-9, settled_v)
        except SimulationError as error:
            raise SimulationError(f"regulator start ({part.replace('_', ' ')}) at coarse {coarse}: {error}") from None

    # transient: a later code from the corner's last state, the first from rest, whose last 20 ns
    # go on at the startup deck's step
    loads = (corner.vdd, coarse, fine, line_current, replica_current)
    if key in _states:
        kind = "startup"
        text = startup_deck(*loads, _states[key], f"{name}_startup.raw")
        end = transient("startup", text, STARTUP_NS, SETTLED_V)
    else:
        kind = "rest"
        up = transient("rest", rest_deck(*loads, f"{name}_rest.raw"), REST_NS)
        text = startup_deck(*loads, (up, line_current, replica_current), f"{name}_rest_settle.raw", REST_SETTLE_NS)
        end = transient("rest_settle", text, REST_SETTLE_NS, SETTLED_V)
    middle = ngspice.cpu_seconds()

    # seeded solve
    held = held_levels(text, corner.vdd)
    text = op_deck(corner.vdd, coarse, fine, line_current, replica_current, quick=True,
                   guess={node: value for node, value in end.items() if node not in held})
    try:
        log = ngspice.run_deck(text, f"{name}_settled", folder)
        nodes = read_op(log)
    except SimulationError as error:
        raise SimulationError(f"regulator operating point at coarse {coarse}, seeded by the {kind} transient: {error}") from None
    for net in ("vreg", "xldo.vrep"):
        if abs(nodes[net] - end[net]) > LANDED_V:
            raise SimulationError(f"{log}: {net} solves to {nodes[net]:.4f} V where the transient ended at {end[net]:.4f} V")
    if not 0.4 < nodes["vreg"] < 0.7:
        raise SimulationError(f"{log}: the regulator's operating point has vreg at {nodes['vreg']:.3f} V")
    print(f"# regulator start at coarse {coarse}, {1e3 * line_current:.3f} mA: {kind} transient {middle - before:.1f} CPU s, "
          f"solve {ngspice.cpu_seconds() - middle:.1f} CPU s, vreg {nodes['vreg']:.4f} V "
          f"({1e3 * (nodes['vreg'] - end['vreg']):+.2f} mV from the transient's end)", file=sys.stderr)

    _states[key] = (nodes, line_current, replica_current)
    kept = {node: value for node, value in nodes.items() if node.startswith(("xldo.", "xdac."))}

    # Under uic a node left out starts at 0 V, so vdd is set too: a capacitor from the pass gate to
    # vdd would otherwise start charged to the gate voltage and lift the gate above vdd.
    kept |= {net: nodes[net] for net in ("vreg", "vbn", "iref", "vdd")}
    return kept


def presets(nodes, prefix=""):
    """The operating point as .ic values under a prefix (xana. in the whole IP)."""
    return {f"{prefix}{node}": value for node, value in nodes.items()}
