"""The regulator's loaded operating point, from which every run that holds it starts."""

import re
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


def op_deck(vdd, coarse, fine, line_current, replica_current, shunt=None, guess=None, rails=False, option=None,
            quick=False):
    """dll_ldo and dll_dac at one code with the line and the replica branch as DC loads, clock held low.

    shunt is a resistance (ohm) from every node to ground, or None. rails holds refp and refn at
    the levels the clock input gives them with its clock low, 0 and vdd, in place of the clock
    input itself, whose alignment latches can leave the matrix singular. option is one more
    simulator option for the attempt (noopiter or klu). quick leaves out the transient operating
    point that ngspice tries last, so a failure costs seconds rather than minutes."""
    lines = ["* regulator operating point under the line's load", *ngspice.header_lines(),
             "vdd vdd 0 {vdd}", f"vref vref 0 {VREF}", f"iiref iref 0 {IREF}", "ven en 0 {vdd}"]
    if rails:
        lines += ["vrefp refp 0 0", "vrefn refn 0 {vdd}"]
    else:
        lines += ["vckp ckp 0 0", "vckn ckn 0 {vdd}", "xclkin ckp ckn refp refn refc vdd 0 dll_clkin"]
    lines += [f"vc{j} c{j} 0 {vdd * (coarse >> j & 1):.6g}" for j in range(5)]
    lines += [f"vf{j} f{j} 0 {vdd * (fine >> j & 1):.6g}" for j in range(6)]
    lines += _code_drivers("cd", "c", 5) + _code_drivers("fl", "f", 6)
    lines += ["xdac iref cd0 cd1 cd2 cd3 cd4 en vbn vdd 0 dll_dac",
              "xldo vdd vref vbn refp refn fl0 fl1 fl2 fl3 fl4 fl5 en vreg 0 dll_ldo",
              f"iline vreg 0 {line_current:.6g}",
              f"ireplica xldo.vrep 0 {replica_current:.6g}"]
    if shunt:
        lines.append(f".options rshunt={shunt:.3g}")
    if option:
        lines.append(f".options {option}")
    if guess:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.5g}" for node, value in guess.items()))
    lines += [".control", *([QUICK_OP] if quick else []), "op", "print all", ".endc", ".end"]
    return "\n".join(lines)


# Where neither the quick operating point nor the start-up transient below converges, these are
# tried in turn: 10 Gohm from every node to ground (60 pA at 0.6 V), and a first guess of the bias
# nodes near where they settle at every corner.
def _typical_guess(vdd):
    return {"vreg": VREF, "xldo.vrep": VREF, "xldo.gate": 0.46, "vbn": 0.35, "iref": 0.34, "xdac.vddf": vdd - 0.015}


LIGHT_SHUNT = 1e10
ATTEMPTS = ((None, "none"), (LIGHT_SHUNT, "none"), (LIGHT_SHUNT, "typical"), (None, "typical"))

# At ff, coarse 0, every attempt above failed ("trouble with node refc" or "iref"), and whether the
# same deck converged turned on trifles such as two unconnected sources, so the matrix is near
# singular there. Skipping the first Newton solve for gmin stepping (noopiter), or the KLU solver,
# converged at once. Holding refp and refn at the levels the clock input gives them at rest, in
# place of the clock input, is the last resort: they are all the regulator takes from it, and no
# node of the clock input is kept. These come after the attempts above, so a corner that converged
# before converges the same way.
FALLBACK_ATTEMPTS = ((None, "none", False, "noopiter"), (None, "none", False, "klu"),
                     (None, "none", True, None), (LIGHT_SHUNT, "typical", True, None))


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


# At ff and -40 C whether the Newton solve of this deck converges is down to chance. From the
# all-zero start the replica's outputs float, because with vrep at 0 V every device around them is
# off and conducts almost nothing at -40 C, so the matrix is singular and the outcome rests on where
# gmin and source stepping happen to go. At six codes where the plain solve failed, KLU converged
# at three, 1 Mohm shunts at two, and resistive loads, noopiter and refp/refn at rest at none. A
# transient needs no such luck once every node starts from a state the circuit can hold, and any
# converged operating point at the corner is one, whatever its code and current. So we keep the
# last full state at each corner and start the next code from it with a short transient, in which
# the codes switch and the line's current ramps to its new value, and then solve the operating
# point from where it ends.
STARTUP_NS = 10.0
STARTUP_STEP_PS = 100.0
CURRENT_RAMP_NS = 1.0
SEED_CODES = (31, 16, 0, 8, 24)

_states = {}


def startup_deck(vdd, coarse, fine, line_current, replica_current, state, raw):
    """op_deck as a transient from state (nodes, line current, replica current) that writes its
    last nodes to raw."""
    nodes, from_line, from_replica = state
    lines = op_deck(vdd, coarse, fine, line_current, replica_current).splitlines()
    loads = {"iline": (from_line, line_current), "ireplica": (from_replica, replica_current)}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in loads:
            before, after = loads[words[0]]
            lines[index] = f"{words[0]} {words[1]} 0 pwl(0 {before:.6g} {CURRENT_RAMP_NS:g}n {after:.6g})"

    # Every held node is set too, at its source's level: one left out starts at 0 V, and en at 0 V
    # disables the DAC and the regulator for the first step, which throws iref above vdd.
    held = held_levels("\n".join(lines), vdd)
    start = {node: value for node, value in nodes.items() if node not in held} | held
    lines.insert(lines.index(".control"), ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))

    # Only the last step is kept.
    stop = STARTUP_NS
    run = [f"tran {STARTUP_STEP_PS:g}p {stop:g}n {stop - STARTUP_STEP_PS * 1e-3:g}n {STARTUP_STEP_PS:g}p uic",
           "set filetype=ascii", f"write {raw}"]
    return "\n".join(lines[:lines.index(".control") + 1] + run + lines[lines.index(".endc"):])


def read_raw_end(path, stop_s):
    """Node voltages at the last point of an ASCII raw file, which must reach stop_s."""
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
        last = [float(value) for value in values[-count:]]
    except ValueError:
        raise SimulationError(f"{path}: the last point is not numbers") from None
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
    return nodes


def _solve(vdd, coarse, fine, line_current, replica_current, folder, name, guess=None, option=None):
    text = op_deck(vdd, coarse, fine, line_current, replica_current, guess=guess, option=option, quick=True)
    return read_op(ngspice.run_deck(text, name, folder))


def _state_key(corner):
    return (str(corner.header), str(corner.netlist), corner.vdd, corner.temp)


def _seed(corner, coarse, fine, line_current, ratio, folder, name, failures):
    """A converged operating point at this corner, at this code with KLU or else at one of SEED_CODES."""
    for code in [coarse] + [code for code in SEED_CODES if code != coarse]:
        for option in (None, "klu"):
            if (code, option) == (coarse, None):
                continue
            try:
                nodes = _solve(corner.vdd, code, fine, line_current, line_current / ratio, folder,
                               f"{name}_seed_{code}_{option or 'plain'}", option=option)
            except SimulationError as error:
                failures.append(f"quick at coarse {code}, option {option}: {str(error)[-120:]}")
                continue
            return code, (nodes, line_current, line_current / ratio)
    return None, None


def _from_state(corner, coarse, fine, line_current, ratio, folder, name, failures):
    """The operating point at this code, from the corner's last state or a seed, or None."""
    key = _state_key(corner)
    replica_current = line_current / ratio
    try:
        return _solve(corner.vdd, coarse, fine, line_current, replica_current, folder, f"{name}_quick")
    except SimulationError as error:
        failures.append(f"quick: {str(error)[-120:]}")
    if key not in _states:
        code, state = _seed(corner, coarse, fine, line_current, ratio, folder, name, failures)
        if state is None:
            return None
        if code == coarse:
            return state[0]
        _states[key] = state
    raw = f"{name}_startup.raw"
    text = startup_deck(corner.vdd, coarse, fine, line_current, replica_current, _states[key], raw)
    try:
        ngspice.run_deck(text, f"{name}_startup", folder)
        end = read_raw_end(Path(folder) / raw, STARTUP_NS * 1e-9)
        held = held_levels(text, corner.vdd)
        return _solve(corner.vdd, coarse, fine, line_current, replica_current, folder, f"{name}_settled",
                      guess={node: value for node, value in end.items() if node not in held})
    except SimulationError as error:
        failures.append(f"start-up transient: {str(error)[-120:]}")
        return None


def operating_point(corner, coarse, line_current, folder, name="regulator_op", guess=None):
    """Start values for the regulator and the DAC at this coarse code with the line drawing line_current (A).

    The replica branch draws the line's current over the pass ratio, so vrep and vreg both sit
    near vref as they will once the line runs. A quick operating point comes first, then a
    start-up transient from the corner's last state, then the attempts below, where guess, the
    nodes of an earlier operating point at this corner, leads. Returns the nodes of xldo and xdac
    and the nets vreg, vbn, iref and vdd."""
    fine = OP_FINE
    if not 0 < line_current < 0.1:
        raise SimulationError(f"line current {line_current!r} A is not a running line's")
    ratio = pass_ratio(ngspice.netlist_text())
    failures = []
    nodes = _from_state(corner, coarse, fine, line_current, ratio, folder, name, failures)
    log = Path(folder) / name
    if nodes is None:
        attempts = [(shunt, start, False, None) for shunt, start in ([(LIGHT_SHUNT, "given")] if guess else []) + list(ATTEMPTS)]
        attempts += list(FALLBACK_ATTEMPTS)
        for index, (shunt, start, rails, option) in enumerate(attempts):
            first = {"given": guess, "typical": _typical_guess(corner.vdd), "none": None}[start]
            text = op_deck(corner.vdd, coarse, fine, line_current, line_current / ratio, shunt, first, rails, option)
            try:
                log = ngspice.run_deck(text, f"{name}_{index}", folder)
            except SimulationError as error:
                failures.append(f"shunt {shunt}, guess {start}, rails {rails}, option {option}: {str(error)[-120:]}")
                continue
            nodes = read_op(log)
            break
        else:
            raise SimulationError(f"no operating point of the regulator at coarse {coarse}, fine {fine}: " + "; ".join(failures))
    if not 0.4 < nodes["vreg"] < 0.7:
        raise SimulationError(f"{log}: the regulator's operating point has vreg at {nodes['vreg']:.3f} V")
    _states[_state_key(corner)] = (nodes, line_current, line_current / ratio)
    kept = {node: value for node, value in nodes.items() if node.startswith(("xldo.", "xdac."))}

    # Under uic a node left out starts at 0 V, so vdd is set too: a capacitor from the pass gate to
    # vdd would otherwise start charged to the gate voltage and lift the gate above vdd.
    kept |= {net: nodes[net] for net in ("vreg", "vbn", "iref", "vdd")}
    return kept


def presets(nodes, prefix=""):
    """The operating point as .ic values under a prefix (xana. in the whole IP)."""
    return {f"{prefix}{node}": value for node, value in nodes.items()}
