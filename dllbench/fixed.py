"""The shared analog part at fixed codes (benches/loads/analog_fixed.sp): lock codes and starting state."""

import re
from pathlib import Path

from . import ngspice
from .ngspice import SimulationError

DECK = Path(__file__).resolve().parents[1] / "benches" / "loads" / "analog_fixed.sp"

# First guesses near lock: the codes that the lock finder found at each corner and clock in the clean-clone
# CI of f461bcc. They only start the finder, which brackets one period in every bench's own run.
LOCK_CODES = {
    "tt": {4.8e9: (9, 24), 3.2e9: (2, 32)},
    "ss": {4.8e9: (11, 34), 3.2e9: (3, 56)},
    "ff": {4.8e9: (8, 30), 3.2e9: (1, 39)},
}


def lock_codes(corner, frequency):
    """(coarse, fine) near lock at a corner and clock; a corner or clock not listed fails."""
    try:
        return LOCK_CODES[corner][frequency]
    except KeyError:
        raise SimulationError(f"no lock codes for corner {corner!r} at {frequency / 1e9:g} GHz") from None


# the fine LSB near lock at ss, the finder's first prediction
LSB_GUESS = {4.8e9: 0.45e-12, 3.2e9: 0.6e-12}


def first_guess(corner, frequency):
    """(coarse, fine, lsb s) to start the lock finder from. A corner not listed takes tt's codes and a
    clock not listed those of the nearest clock that is, because the finder corrects them."""
    if not frequency > 0:
        raise SimulationError(f"no clock at {frequency!r} Hz")
    codes = LOCK_CODES.get(corner, LOCK_CODES["tt"])
    nearest = min(codes, key=lambda listed: abs(listed - frequency))
    return (*codes[nearest], LSB_GUESS[min(LSB_GUESS, key=lambda listed: abs(listed - frequency))])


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


def session_deck(title, deck, params, start, elements=()):
    """A deck on the shared part for a Session (no control section): deck with its parameters, the
    regulator's starting state and any further element lines."""
    return "\n".join([
        f"* {title}", *ngspice.header_lines(), f".include '{deck}'",
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()),
        ".param " + " ".join(f"{name}={value:.6g}" for name, value in state_params(start).items()),
        *elements, ".end"])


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
