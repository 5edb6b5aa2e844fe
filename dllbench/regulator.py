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


def op_deck(vdd, coarse, fine, line_current, replica_current, shunt=False, guess=None, rails=False, option=None):
    """dll_ldo and dll_dac at one code with the line and the replica branch as DC loads, clock held low.

    rails holds refp and refn at the levels the clock input gives them with its clock low, 0 and
    vdd, in place of the clock input itself, whose alignment latches can leave the matrix singular.
    option is one more simulator option for the attempt (noopiter or klu)."""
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
        lines.append(".options rshunt=1e10")
    if option:
        lines.append(f".options {option}")
    if guess:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.5g}" for node, value in guess.items()))
    lines += [".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines)


# Bistable stages and flip-flops at rest and the fine banks' MOS capacitors leave the matrix near
# singular, so a plain operating point fails at some codes and corners (ff above all). These are
# tried in turn until one converges: 10 Gohm from every node to ground (60 pA at 0.6 V), and a
# first guess of the bias nodes near where they settle at every corner.
def _typical_guess(vdd):
    return {"vreg": VREF, "xldo.vrep": VREF, "xldo.gate": 0.46, "vbn": 0.35, "iref": 0.34, "xdac.vddf": vdd - 0.015}


ATTEMPTS = ((False, "none"), (True, "none"), (True, "typical"), (False, "typical"))

# At ff, coarse 0, every attempt above failed ("trouble with node refc" or "iref"), and whether the
# same deck converged turned on trifles such as two unconnected sources, so the matrix is near
# singular there. Skipping the first Newton solve for gmin stepping (noopiter), or the KLU solver,
# converged at once. Holding refp and refn at the levels the clock input gives them at rest, in
# place of the clock input, is the last resort: they are all the regulator takes from it, and no
# node of the clock input is kept. These come after the attempts above, so a corner that converged
# before converges the same way.
FALLBACK_ATTEMPTS = ((False, "none", False, "noopiter"), (False, "none", False, "klu"),
                     (False, "none", True, None), (True, "typical", True, None))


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


def operating_point(corner, coarse, line_current, folder, name="regulator_op", guess=None):
    """Start values for the regulator and the DAC at this coarse code with the line drawing line_current (A).

    The replica branch draws the line's current over the pass ratio, so vrep and vreg both sit
    near vref as they will once the line runs. guess, the nodes of an earlier operating point at
    this corner, is tried first. Returns the nodes of xldo and xdac and the nets vreg, vbn, iref
    and vdd."""
    fine = OP_FINE
    if not 0 < line_current < 0.1:
        raise SimulationError(f"line current {line_current!r} A is not a running line's")
    ratio = pass_ratio(ngspice.netlist_text())
    attempts = [(shunt, start, False, None) for shunt, start in ([(True, "given")] if guess else []) + list(ATTEMPTS)]
    attempts += list(FALLBACK_ATTEMPTS)
    failures = []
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
    kept = {node: value for node, value in nodes.items() if node.startswith(("xldo.", "xdac."))}

    # Under uic a node left out starts at 0 V, so vdd is set too: a capacitor from the pass gate to
    # vdd would otherwise start charged to the gate voltage and lift the gate above vdd.
    kept |= {net: nodes[net] for net in ("vreg", "vbn", "iref", "vdd")}
    return kept


def presets(nodes, prefix=""):
    """The operating point as .ic values under a prefix (xana. in the whole IP)."""
    return {f"{prefix}{node}": value for node, value in nodes.items()}
