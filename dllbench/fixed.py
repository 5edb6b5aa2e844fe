"""The shared analog part at fixed codes (benches/loads/analog_fixed.sp): lock codes and starting state."""

import re
from pathlib import Path

from . import ngspice
from .ngspice import SimulationError

DECK = Path(__file__).resolve().parents[1] / "benches" / "loads" / "analog_fixed.sp"

# Codes near lock: at 4.8 GHz the whole IP's threshold pair in CI, at 3.2 GHz the line bench's fine 32
# band nearest one period.
LOCK_CODES = {
    "tt": {4.8e9: (9, 24), 3.2e9: (2, 32)},
    "ss": {4.8e9: (11, 36), 3.2e9: (3, 32)},
    "ff": {4.8e9: (8, 31), 3.2e9: (1, 32)},
}


def lock_codes(corner, frequency):
    """(coarse, fine) near lock at a corner and clock; a corner or clock not listed fails."""
    try:
        return LOCK_CODES[corner][frequency]
    except KeyError:
        raise SimulationError(f"no lock codes for corner {corner!r} at {frequency / 1e9:g} GHz") from None


def first_guess(corner, frequency):
    """Codes for a lock finder to start from: the corner's lock codes, or tt's for a corner not
    listed, since the finder moves off any guess."""
    return lock_codes(corner if corner in LOCK_CODES else "tt", frequency)


def state_names(deck=DECK):
    """The ic_* parameters of the shared deck, each with the node it presets."""
    text = Path(deck).read_text()
    names = [name for line in text.splitlines() if line.startswith(".param ic_")
             for name in re.findall(r"\b(ic_\w+)=", line)]
    if not names:
        raise SimulationError(f"{Path(deck).name} has no ic_ parameters")
    nodes = {}
    for name in names:
        node = name[3:]
        for prefix, instance in (("ldo_", "xldo."), ("dac_", "xdac.")):
            if node.startswith(prefix):
                node = instance + node[len(prefix):]
        nodes[name] = node
    return nodes


def state_params(op, deck=DECK):
    """The regulator's operating point (regulator.operating_point) as the shared deck's ic_* parameters.
    Every node that a parameter presets must be in it."""
    nodes = state_names(deck)
    missing = [node for node in nodes.values() if node not in op]
    if missing:
        raise SimulationError(f"the operating point has no {', '.join(missing)}")
    return {name: float(op[node]) for name, node in nodes.items()}


def block_deck(title, deck, params, start, control, saved, output, elements=()):
    """A block deck on the shared part (one that includes DECK) with its parameters, the regulator's
    starting state from regulator.operating_point, any further element lines, and control lines,
    writing saved to output."""
    return "\n".join([
        f"* {title}", *ngspice.header_lines(), f".include '{deck}'",
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()),
        ".param " + " ".join(f"{name}={value:.6g}" for name, value in state_params(start).items()),
        *elements, ".control", "set num_threads=1", *control,
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata {output} {' '.join(saved)}", "rusage time", ".endc", ".end"])
