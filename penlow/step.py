# ----------------------------------------------------------------------------
# step.py    Step bench: 100 mV and 200 mV steps of either sign
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from . import bench, fixture, measure, ngspice, search

EDGE     = 1e-9
REST     = 0.2e-6
STEPS    = [0.1, 0.2]
SIGNS    = {"up": 1, "down": -1}
TIMESTEP = 0.5e-9

# The last tenth of each hold is taken as the settled level, so a step that never settles reads the
# hold. Each hold is set so that reading lies past its row's limit (150 and 400 ns). At tt, a 0.2 us
# rest, a 0.3 us hold at 100 mV and 0.5 ns steps gave the figures of 0.5 us throughout and 0.25 ns
# within 0.01 points of overshoot, 0.01 ns of settling and 0.001 points of compression, in half the
# time.
HOLD = {0.1: 0.3e-6, 0.2: 0.5e-6}

# Cascodes as (source, drain) inside the OTA, the PMOS ones first
PMOS_CASCODES = [("xpa", "dp"), ("xpb", "dn"), ("xo", "out"), ("xf", "nt")]
NMOS_CASCODES = [("nt", "yn1"), ("out", "yo")]


class Edge(NamedTuple):
    start: float
    change: float      # input step
    level: float       # input after the edge, from rest
    hold: float
    size: float
    sign: str          # side of rest that the excursion takes


def edges():
    """Every edge after REST at rest: for each size, out to +size and back, then out to -size and back."""
    found, start = [], REST
    for size in STEPS:
        for sign, factor in SIGNS.items():
            for change, level in ((factor * size, factor * size), (-factor * size, 0.0)):
                found.append(Edge(start, change, level, HOLD[size], size, sign))
                start += HOLD[size]
    return found


def source():
    """PWL points of the input from the edges, and the run's length."""
    points, level = [(0, 0)], 0.0
    for edge in edges():
        points += [(edge.start, level), (edge.start + EDGE, edge.level)]
        level = edge.level
    last = edges()[-1]
    return points, last.start + last.hold


def output_nodes(core=fixture.CORE):
    """Output net of every OTA of the core, as probed from the top."""
    return {instance: fixture.core_probe(ota.ports["out"]) for instance, ota in fixture.ota_instances(core).items()}


def node(environment, outputs, instance, net):
    if net == "out":
        return f"v({outputs[instance]})"
    return fixture.inner(environment, instance, net)


def transient(environment, code, guess, name="step"):
    """The steps at a code: time and output over the run, and every cascode probe's voltage."""
    points, stop = source()
    pwl = " ".join(f"{time:.6g} {volts:g}" for time, volts in points)
    outputs = output_nodes()
    probes = sorted({node(environment, outputs, instance, net)
                     for instance in outputs for pair in PMOS_CASCODES + NMOS_CASCODES for net in pair})
    control = [".control", "set num_threads=1", "save v(out) v(vin) " + " ".join(probes),
               f"tran {TIMESTEP:g} {stop:g} 0 {TIMESTEP:g}", f"wrdata {name}.txt v(out)",
               f"wrdata {name}_inner.txt " + " ".join(probes), ".endc"]
    deck = fixture.deck(environment, "\n".join(control), code=code, signal=f"pwl({pwl})", title="penlow step", guess=guess)
    folder = environment["SIGNOFF_DIR"]
    ngspice.run(deck, folder, name)
    time, out = ngspice.read_real(f"{folder}/{name}.txt")
    columns = ngspice.read_columns(f"{folder}/{name}_inner.txt", 2 * len(probes))
    return time, out, dict(zip(probes, columns[1::2]))


def step_table(time, out, gain, rest):
    """Overshoot, settling and compression of each size and sign, {(size, sign): (overshoot, settle,
    compression)}, each the worst over the excursion's two edges: out from rest and back to it.
    Both are judged against the ideal step, the DC gain times the input step about rest."""
    found = {}
    for edge in edges():
        window = (time >= edge.start) & (time <= edge.start + edge.hold + 1e-12)
        if np.count_nonzero(window) < 3:
            raise measure.MeasureError(f"the run holds no window for the edge at {edge.start:g} s")
        shape = measure.step_figures(time[window] - edge.start, out[window], gain * edge.change, rest + gain * edge.level)
        found.setdefault((edge.size, edge.sign), []).append(shape)
    return {key: (max(one[0] for one in shapes), max(one[1] for one in shapes), max((one[2] for one in shapes), key=abs))
            for key, shapes in found.items()}


def step_figures(table):
    """Figures per sign, and each size's worst of both signs under the names of the rows."""
    figures = {}
    for size in STEPS:
        label = f"{round(size * 1e3)}m"
        for sign in SIGNS:
            overshoot, settle, compression = table[(size, sign)]
            figures[f"overshoot_{label}_{sign}_pct"] = 100 * overshoot
            figures[f"settle_{label}_{sign}_ns"] = 1e9 * settle
            figures[f"compression_{label}_{sign}_pct"] = 100 * compression
        both = [table[(size, sign)] for sign in SIGNS]
        figures[f"overshoot_{label}_pct"] = 100 * max(one[0] for one in both)
        figures[f"settle_{label}_ns"] = 1e9 * max(one[1] for one in both)
        figures[f"compression_{label}_pct"] = 100 * max((one[2] for one in both), key=abs)
    return figures


def main():
    environment = ngspice.environment()
    chosen, _, _, guess = search.search(environment)
    time, out, voltage = transient(environment, chosen.code, guess)

    # Ideal levels: the output at rest plus the DC gain times the input's move from rest
    gain = 10 ** (chosen.dc_gain_db / 20)
    rest = float(np.mean(out[(time >= 0.8 * REST) & (time <= REST)]))
    figures = {"code": search.code_number(chosen.code), **step_figures(step_table(time, out, gain, rest))}

    outputs = output_nodes()

    def least(pairs):
        return 1e3 * min(float(np.min(voltage[node(environment, outputs, instance, high)] - voltage[node(environment, outputs, instance, low)]))
                         for instance in outputs for high, low in pairs)

    figures["cas_vsd_min_mv"] = least(PMOS_CASCODES)
    figures["cas_vds_min_mv"] = least(NMOS_CASCODES)
    return figures


if __name__ == "__main__":
    bench.entry("step", main)
