"""Behavioural stand-ins for the settling run: the delay line fitted at the corner, and the dividers."""

from dataclasses import dataclass, field


@dataclass
class LineFit:
    """Delay of the whole line near the lock band, from transistor runs at the corner.

    delay = (d0 + sum of the weights of the set fine bits + band_step * (coarse0 - coarse))
            * (1 + kv * (vreg - vreg0)) * scale
    """

    coarse0: int
    d0_ps: float
    weights_ps: list
    band_step_ps: float
    vreg0: float
    kv_per_v: float = 0.0
    current_a: float = 0.0
    scale: float = 1.0
    notes: list = field(default_factory=list)

    def delay_ps(self, coarse, fine, vreg=None):
        bits = sum(w for j, w in enumerate(self.weights_ps) if fine >> j & 1)
        vreg = self.vreg0 if vreg is None else vreg
        base = self.d0_ps + bits + self.band_step_ps * (self.coarse0 - coarse)
        return base * (1 + self.kv_per_v * (vreg - self.vreg0)) * self.scale


def _bit(node, vdd):
    return f"(0.5+0.5*tanh((v({node})-{vdd / 2:.6g})/0.02))"


def line_netlist(fit, vdd, coarse_nodes, fine_nodes, ref=("refp", "refn"), vreg="vreg", vss="0", prefix="bl",
                 current_share=1.0, stages=8):
    """Integrate-and-compare stages for taps 1 to stages. Each stage ramps a 1 F node at 4/D per second
    once its input has flipped, so it crosses half way D/8 after the input did. The taps swing to vreg
    like the real line. The line draws current_share of the fitted current from vreg: the part of the
    stages it stands for."""
    if not 1 <= stages <= 8:
        raise ValueError(f"behavioural line of {stages} stages: 1 to 8 only")
    weights = " + ".join(f"{w:.6g}*{_bit(node, vdd)}" for w, node in zip(fit.weights_ps, fine_nodes))
    coarse = " + ".join(f"{1 << j}*{_bit(node, vdd)}" for j, node in enumerate(coarse_nodes))
    lines = [
        f"* behavioural line, lock band {fit.coarse0}",
        f"B{prefix}d {prefix}_d {vss} V={{({fit.d0_ps:.6g} + {weights} + {fit.band_step_ps:.6g}*({fit.coarse0} - ({coarse})))"
        f"*(1 + {fit.kv_per_v:.6g}*(v({vreg}) - {fit.vreg0:.6g}))*{fit.scale:.8g}}}",
        f"R{prefix}d {prefix}_d {vss} 1e6",
    ]
    # Edges a few ps wide: sharper ones set the time step of the whole deck (1,850 points a ns
    # against 1,070 with these widths, at the same delay after the scale calibration).
    source = f"(0.5+0.5*tanh((v({ref[0]})-v({ref[1]}))/0.05))"
    for k in range(1, stages + 1):
        node = f"{prefix}_x{k}"
        lines += [
            f"B{prefix}x{k} {vss} {node} I={{(4e12/max(v({prefix}_d),1))*(tanh(({source} - v({node}))/0.1) + 0.001*({source} - v({node})))}}",
            f"C{prefix}x{k} {node} {vss} 1",
            f"B{prefix}p{k} t{k}p {vss} V={{v({vreg})*(0.5+0.5*tanh((v({node})-0.5)/0.15))}}",
            f"B{prefix}n{k} t{k}n {vss} V={{v({vreg})*(0.5-0.5*tanh((v({node})-0.5)/0.15))}}",
        ]
        source = f"(0.5+0.5*tanh((v({node})-0.5)/0.1))"
    # The integrators have no DC path worth the name, so pin them at the state of a low reference.
    lines.append(".ic " + " ".join(f"v({prefix}_x{k})=0" for k in range(1, stages + 1)))
    lines.append(f"B{prefix}load {vreg} {vss} I={{{fit.current_a * current_share:.6g}*min(max(v({vreg})/{fit.vreg0:.6g},0),1.2)}}")
    return "\n".join(lines)


def divider_netlist(name, clock, output, factor, vdd, vss="0", delay=5e-12, edge=10e-12):
    """An XSPICE divide-by-factor of an analog clock, with a real edge on its output."""
    return "\n".join([
        f"a{name}_in [{clock}] [{name}_ind] {name}_adc",
        f".model {name}_adc adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12)",
        f"a{name} {name}_ind {name}_outd {name}_div",
        f".model {name}_div d_fdiv(div_factor={factor} high_cycles={factor // 2} i_count=0 rise_delay={delay:.3g} fall_delay={delay:.3g})",
        f"a{name}_out [{name}_outd] [{output}] {name}_dac",
        f".model {name}_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={edge:.3g} t_fall={edge:.3g})",
        f"R{name}_out {output} {vss} 1e6",
    ])
