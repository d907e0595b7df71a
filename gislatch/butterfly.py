# -----------------------------------------------------------------------------
# butterfly.py    read snm from two inverter curves
# -----------------------------------------------------------------------------
import sys

import numpy as np

from gislatch.sweep import SweepError, read_sweep, require_span, run_dir

ROOT2 = np.sqrt(2.0)


def lobes(q_sweep, qb_of_q, qb_sweep, q_of_qb, vdd, points=4001):
    """Largest squares of the two butterfly lobes, in volts.

    Curve a is qb = f(q), curve b is q = g(qb). In axes turned by 45 degrees
    (u along q - qb, v along q + qb) both are single-valued in u, and the
    side of the largest square in a lobe is the widest gap in v over sqrt(2).
    Returns (upper, lower): the lobe above-left of the diagonal (q low, qb
    high) and the one below-right.
    """
    for name, x in (("inv1 sweep", q_sweep), ("inv2 sweep", qb_sweep)):
        require_span(x, 0.0, vdd, name)

    ua = (q_sweep - qb_of_q) / ROOT2
    va = (q_sweep + qb_of_q) / ROOT2
    ub = (q_of_qb - qb_sweep) / ROOT2
    vb = (q_of_qb + qb_sweep) / ROOT2
    ua, va = _monotonic(ua, va, "inv1 curve")
    ub, vb = _monotonic(ub, vb, "inv2 curve")

    low = max(ua[0], ub[0])
    high = min(ua[-1], ub[-1])
    if high <= low:
        raise SweepError("the two curves share no range along the diagonal")
    u = np.linspace(low, high, points)
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)

    # Curve a lies above curve b in the lobe at low u, where q is low and qb high.
    upper = max(float(np.max(gap[u < 0], initial=0.0)), 0.0) / ROOT2
    lower = max(float(np.max(-gap[u > 0], initial=0.0)), 0.0) / ROOT2
    return upper, lower


def snm(q_sweep, qb_of_q, qb_sweep, q_of_qb, vdd):
    upper, lower = lobes(q_sweep, qb_of_q, qb_sweep, q_of_qb, vdd)
    return min(upper, lower)


def _monotonic(u, v, name):
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        keep = np.concatenate(([True], np.diff(u) > 0))
        u, v = u[keep], v[keep]
    if len(u) < 10:
        raise SweepError(f"{name}: too few distinct points")
    return u, v


def main():
    folder = run_dir()
    inv1 = read_sweep(folder / "snm_inv1.txt", ["v-sweep", "v(xcell.qb)", "v(vdd)"])
    inv2 = read_sweep(folder / "snm_inv2.txt", ["v-sweep", "v(xcell.q)", "v(vdd)"])
    q, qb_of_q = inv1["v-sweep"], inv1["v(xcell.qb)"]
    qb, q_of_qb = inv2["v-sweep"], inv2["v(xcell.q)"]
    vdd = float(np.median(inv1["v(vdd)"]))
    upper, lower = lobes(q, qb_of_q, qb, q_of_qb, vdd)
    print(f"snm_upper_mv = {upper * 1e3:.2f}")
    print(f"snm_lower_mv = {lower * 1e3:.2f}")
    print(f"snm_mv = {min(upper, lower) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
