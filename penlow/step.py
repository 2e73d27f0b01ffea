# ----------------------------------------------------------------------------
# step.py    Step bench: 100 mV and 200 mV steps with 1 ns edges
# ----------------------------------------------------------------------------

import numpy as np

from . import bench, fixture, measure, ngspice, search

EDGE = 1e-9
HOLD = 0.5e-6               # over three times the 1% settling time of a 9.5 MHz part
REST = 0.5e-6
STEPS = [0.1, 0.2]
OUTPUTS = {"xg0": "n1", "xg1": "out", "xg2": "n1", "xgd": "out"}

# Cascodes as (source, drain) inside the OTA, the PMOS ones first
PMOS_CASCODES = [("xpa", "dp"), ("xpb", "dn"), ("xo", "out"), ("xf", "nt")]
NMOS_CASCODES = [("nt", "yn1"), ("out", "yo")]


def edges():
    """Start of every edge, its size and the input's level after it, taken from rest: each step up,
    then back down, each held for HOLD, after REST at rest."""
    return [(REST + 2 * HOLD * index + HOLD * back, -size if back else size, 0.0 if back else size)
            for index, size in enumerate(STEPS) for back in (0, 1)]


def source():
    """PWL points of the input from the edges, and the run's length."""
    points, level = [(0, 0)], 0.0
    for start, step, _ in edges():
        points += [(start, level), (start + EDGE, level + step)]
        level += step
    return points, REST + 2 * HOLD * len(STEPS)


def node(environment, instance, net):
    if net == "out":
        return "v(out)" if OUTPUTS[instance] == "out" else f"v(xdut.xcore.{OUTPUTS[instance]})"
    return fixture.inner(environment, instance, net)


def transient(environment, code, guess, name="step"):
    """The steps at a code: time and output over the run, and every cascode probe's voltage."""
    points, stop = source()
    pwl = " ".join(f"{time:.6g} {volts:g}" for time, volts in points)
    probes = sorted({node(environment, instance, net) for instance in fixture.OTAS for pair in PMOS_CASCODES + NMOS_CASCODES for net in pair})
    control = [".control", "set num_threads=1", "save v(out) v(vin) " + " ".join(probes),
               f"tran 0.25n {stop:g} 0 0.25n", f"wrdata {name}.txt v(out)", f"wrdata {name}_inner.txt " + " ".join(probes), ".endc"]
    deck = fixture.deck(environment, "\n".join(control), code=code, signal=f"pwl({pwl})", title="penlow step", guess=guess)
    folder = environment["SIGNOFF_DIR"]
    ngspice.run(deck, folder, name)
    time, out = ngspice.read_real(f"{folder}/{name}.txt")
    columns = ngspice.read_columns(f"{folder}/{name}_inner.txt", 2 * len(probes))
    return time, out, dict(zip(probes, columns[1::2]))


def main():
    environment = ngspice.environment()
    chosen, _, _, guess = search.search(environment)
    time, out, voltage = transient(environment, chosen.code, guess)

    # Ideal levels: the output at rest plus the DC gain times the input's move from rest
    gain = 10 ** (chosen.dc_gain_db / 20)
    rest = float(np.mean(out[(time >= 0.8 * REST) & (time <= REST)]))
    figures = {"code": search.code_number(chosen.code)}
    for size in STEPS:
        overshoot, settle, compression = [], [], []
        for start, step, level in edges():
            if abs(step) != size:
                continue
            window = (time >= start) & (time <= start + HOLD)
            shape = measure.step_figures(time[window] - start, out[window], gain * step, rest + gain * level)
            overshoot.append(shape[0])
            settle.append(shape[1])
            compression.append(shape[2])
        label = f"{round(size * 1e3)}m"
        figures[f"overshoot_{label}_pct"] = 100 * max(overshoot)
        figures[f"settle_{label}_ns"] = 1e9 * max(settle)
        figures[f"compression_{label}_pct"] = 100 * max(compression, key=abs)

    def least(pairs):
        return 1e3 * min(float(np.min(voltage[node(environment, instance, high)] - voltage[node(environment, instance, low)]))
                         for instance in fixture.OTAS for high, low in pairs)

    figures["cas_vsd_min_mv"] = least(PMOS_CASCODES)
    figures["cas_vds_min_mv"] = least(NMOS_CASCODES)
    return figures


if __name__ == "__main__":
    bench.entry("step", main)
