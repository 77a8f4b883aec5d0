import math

import numpy as np


def settle_time(t, y, final, relative=0.01, floor=0.0):
    """Last time y lies outside final +- max(relative |final|, floor), interpolated to the band edge.

    A waveform that ends outside its band never settles, so it raises."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError(f"a waveform needs matching time and value arrays of two samples or more, not {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y)) and math.isfinite(final)):
        raise ValueError("the waveform or its final value holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time steps backwards")
    band = max(relative * abs(final), floor)
    if band <= 0:
        raise ValueError(f"a zero band: final value {final}, floor {floor}")
    error = np.abs(y - final) - band
    if error[-1] > 0:
        raise ValueError(f"never settles: {y[-1]:g} at the end against {final:g} +- {band:g}")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    fraction = error[k] / (error[k] - error[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def worst_settle(t, branches, finals, relative=0.01, floor=0.0):
    """The branch that settles last, and when: (name, time). branches and finals are dicts by name."""
    if not branches:
        raise ValueError("no branch to judge")
    missing = sorted(set(branches) - set(finals))
    if missing:
        raise ValueError(f"no final value for {', '.join(missing)}")
    times = {name: settle_time(t, y, finals[name], relative, floor) for name, y in branches.items()}
    name = max(times, key=times.get)
    return name, times[name]
