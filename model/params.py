"""Parameters of the loop model, filled in by a fit or left at the typical-corner defaults."""

import dataclasses
import math
from dataclasses import dataclass, field

COARSE_CODES = 32
FINE_BITS = 6
FINE_CODES = 1 << FINE_BITS
STAGES = 8


def _finite(values, what):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what}: {value!r} is not a finite number")


@dataclass(frozen=True)
class BandTable:
    """Line delay at vreg0 for each coarse band (ps): fine 0, the weight of each fine bit, and the
    relative slope of the whole band against vreg (1/V). A higher coarse code is a shorter line."""

    fine0_ps: tuple
    weights_ps: tuple
    kv_per_v: tuple

    def __post_init__(self):
        for name in ("fine0_ps", "weights_ps", "kv_per_v"):
            values = getattr(self, name)
            if len(values) != COARSE_CODES:
                raise ValueError(f"{name}: {len(values)} bands, expected {COARSE_CODES}")
            object.__setattr__(self, name, tuple(tuple(v) if name == "weights_ps" else v for v in values))
        _finite(self.fine0_ps, "fine0_ps")
        _finite(self.kv_per_v, "kv_per_v")
        for coarse, weights in enumerate(self.weights_ps):
            if len(weights) != FINE_BITS:
                raise ValueError(f"band {coarse}: {len(weights)} fine bit weights, expected {FINE_BITS}")
            _finite(weights, f"band {coarse} weights")
            if min(weights) <= 0:
                raise ValueError(f"band {coarse}: a fine bit must add delay, weights {weights}")
        if min(self.fine0_ps) <= 0:
            raise ValueError("fine0_ps: a band delay is not positive")
        middles = [self.delay_ps(coarse, FINE_CODES // 2) for coarse in range(COARSE_CODES)]
        for coarse in range(1, COARSE_CODES):
            if middles[coarse] >= middles[coarse - 1]:
                raise ValueError(f"band {coarse} at fine 32 ({middles[coarse]:.2f} ps) is not shorter than "
                                 f"band {coarse - 1} ({middles[coarse - 1]:.2f} ps)")

    @classmethod
    def from_ends(cls, fine0_ps, fine63_ps, kv_per_v=None):
        """Binary fine bits from the two ends of every band."""
        if len(fine0_ps) != COARSE_CODES or len(fine63_ps) != COARSE_CODES:
            raise ValueError(f"band ends: {len(fine0_ps)} and {len(fine63_ps)} bands, expected {COARSE_CODES}")
        _finite(fine63_ps, "fine63_ps")
        weights = [tuple((top - bottom) / (FINE_CODES - 1) * (1 << j) for j in range(FINE_BITS))
                   for bottom, top in zip(fine0_ps, fine63_ps)]
        kv = tuple(kv_per_v) if kv_per_v is not None else (0.0,) * COARSE_CODES
        return cls(tuple(fine0_ps), tuple(weights), kv)

    def delay_ps(self, coarse, fine, vreg=None, vreg0=None):
        if not 0 <= coarse < COARSE_CODES or not 0 <= fine < FINE_CODES:
            raise ValueError(f"code ({coarse}, {fine}) out of range")
        base = self.fine0_ps[coarse] + sum(w for j, w in enumerate(self.weights_ps[coarse]) if fine >> j & 1)
        if vreg is None or vreg0 is None:
            return base
        return base * (1.0 + self.kv_per_v[coarse] * (vreg - vreg0))

    def lsb_ps(self, coarse):
        return sum(self.weights_ps[coarse]) / (FINE_CODES - 1)


def typical_bands(longest_ps=430.0, shortest_ps=150.0, lsb_long_ps=1.0, lsb_short_ps=0.4):
    """Bands evenly spaced at fine 32 from code 0 (longest) to 31 (shortest), with an LSB that
    grows with the delay, as the capacitor bank's step does."""
    step = (longest_ps - shortest_ps) / (COARSE_CODES - 1)
    fine0, fine63 = [], []
    for coarse in range(COARSE_CODES):
        middle = longest_ps - coarse * step
        lsb = lsb_short_ps + (lsb_long_ps - lsb_short_ps) * (middle - shortest_ps) / (longest_ps - shortest_ps)
        fine0.append(middle - 32 * lsb)
        fine63.append(middle + 31 * lsb)
    return BandTable.from_ends(fine0, fine63)


@dataclass(frozen=True)
class LoopParams:
    """Every number the loop model uses. Times in ps unless named otherwise."""

    bands: BandTable = field(default_factory=typical_bands)
    vreg0_v: float = 0.60

    # tap spacing: stage k's deviation from D/8, made zero-mean so that tap 8 stays at D
    stage_offsets_ps: tuple = (0.0,) * STAGES

    # bang-bang detector: tap 8 crossing this long after tap 0 is the decision threshold
    bbpd_offset_ps: float = -0.75
    bbpd_window_ps: float = 0.6

    # false-lock detector: taps in the order of the RTL's fld bus (MSB first), sampled at tap 0's
    # edge (the plan's table with no advance term)
    fld_taps: tuple = (2, 3, 5)

    # regulator
    ldo_tau_ns: float = 2.0
    ldo_dc_error_v: float = 0.0
    ldo_rejection: float = 0.035
    vdd0_v: float = 0.70
    line_alive_v: float = 0.45

    # a code written at an lclk edge reaches the line this much later
    code_delay_ps: float = 1000.0
    divide: int = 8
    act_divide: int = 64

    def __post_init__(self):
        if not isinstance(self.bands, BandTable):
            raise ValueError("bands must be a BandTable")
        _finite([self.vreg0_v, self.bbpd_offset_ps, self.bbpd_window_ps,
                 self.ldo_tau_ns, self.ldo_dc_error_v, self.ldo_rejection, self.vdd0_v, self.line_alive_v,
                 self.code_delay_ps], "loop parameter")
        if len(self.stage_offsets_ps) != STAGES:
            raise ValueError(f"stage_offsets_ps: {len(self.stage_offsets_ps)} stages, expected {STAGES}")
        _finite(self.stage_offsets_ps, "stage_offsets_ps")
        if self.vreg0_v <= 0:
            raise ValueError(f"vreg0_v {self.vreg0_v} is not positive")
        if self.bbpd_window_ps < 0:
            raise ValueError(f"bbpd_window_ps {self.bbpd_window_ps} is negative")
        if not self.fld_taps or any(not isinstance(k, int) or not 0 < k <= STAGES for k in self.fld_taps):
            raise ValueError(f"fld_taps {self.fld_taps}: taps are 1 to {STAGES}")
        if self.ldo_tau_ns <= 0:
            raise ValueError(f"ldo_tau_ns {self.ldo_tau_ns} is not positive")
        if self.code_delay_ps < 0:
            raise ValueError(f"code_delay_ps {self.code_delay_ps} is negative")
        for name in ("divide", "act_divide"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 2 or value % 2:
                raise ValueError(f"{name} {value} must be an even count of at least 2")


def params_to_dict(params):
    """Plain values, for JSON."""
    values = dataclasses.asdict(params)
    values["bands"] = {name: [list(v) if isinstance(v, tuple) else v for v in getattr(params.bands, name)]
                       for name in ("fine0_ps", "weights_ps", "kv_per_v")}
    return values


def params_from_dict(values):
    """The inverse of params_to_dict. Every field must be there."""
    names = {f.name for f in dataclasses.fields(LoopParams)}
    missing = names - set(values)
    unknown = set(values) - names
    if missing or unknown:
        raise ValueError(f"loop parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
    bands = values["bands"]
    fields = dict(values, bands=BandTable(bands["fine0_ps"], bands["weights_ps"], bands["kv_per_v"]))
    for name in ("stage_offsets_ps", "fld_taps"):
        fields[name] = tuple(fields[name])
    return LoopParams(**fields)
