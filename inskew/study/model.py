"""Generalised delay model and its optimum."""
import math

import numpy as np


class ModelError(Exception):
    """A fit or solve that has too few or bad points."""


# from the reference paper, "Optimal P/N Width Ratio Selection for Standard Cell Libraries", equations 4, 5 and 10
def _columns(edge, beta, g):
    """Design-matrix columns: t_HL = a0 + a1 beta + a2 g + a3 beta g; t_LH = b0 + b1/beta + b2 g + b3 g/beta."""
    if edge == "hl":
        return [np.ones_like(beta), beta, g, beta * g]
    if edge == "lh":
        return [np.ones_like(beta), 1 / beta, g, g / beta]
    raise ModelError(f"edge {edge!r} is neither hl nor lh")


def fit(edge, points):
    """Least-squares fit of one edge to [(beta, g, delay)]: {'coef', 'avg_pct', 'worst'}."""
    # check the points
    if len(points) < 4:
        raise ModelError(f"{len(points)} points cannot fit four coefficients")
    data = np.array(points, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(data[:, 2] <= 0):
        raise ModelError("every beta and delay must be a positive number")

    # solve and measure the errors
    beta, g, t = data[:, 0], data[:, 1], data[:, 2]
    matrix = np.column_stack(_columns(edge, beta, g))
    coef, _, rank, _ = np.linalg.lstsq(matrix, t, rcond=None)
    if rank < 4:
        raise ModelError(f"the points do not pin down four coefficients (rank {rank})")
    error = matrix @ coef - t
    return {"coef": [float(c) for c in coef], "avg_pct": float(np.mean(np.abs(error) / t) * 100),
            "worst": float(np.max(np.abs(error)))}


def delay(edge, coef, beta, g):
    """The model's delay of one edge at (beta, g)."""
    return float(np.dot(coef, [float(c) for c in _columns(edge, np.float64(beta), np.float64(g))]))


def stationary(a, b, g):
    """Equation 10, beta = sqrt((b1 + b3 g) / (a1 + a3 g)); returns (beta or None, what the point is)."""
    num, den = b[1] + b[3] * g, a[1] + a[3] * g
    if den == 0:
        return None, "zero denominator (a1 + a3 g = 0)"
    radicand = num / den
    if radicand < 0:
        return None, f"negative radicand ({radicand:.4g})"
    if radicand == 0:
        return None, "zero radicand"
    if num < 0:
        return math.sqrt(radicand), "a maximum of the average delay, not a minimum (both terms negative)"
    return math.sqrt(radicand), "minimum"


def least(betas, delays):
    """The grid point of least delay as (beta, delay); a tie goes to the lower beta."""
    if not betas or len(betas) != len(delays):
        raise ModelError("no points, or betas and delays of different lengths")
    return min(zip(betas, delays), key=lambda p: (p[1], p[0]))


def vertex(betas, delays):
    """Vertex of the least-squares parabola: {'beta', 'delay', 'edge', 'rms', 'poly'}."""
    # fit the parabola
    if len(betas) < 3 or len(betas) != len(delays):
        raise ModelError(f"{len(betas)} points cannot fit a parabola")
    x, y = np.array(betas, dtype=float), np.array(delays, dtype=float)
    c2, c1, c0 = np.polyfit(x, y, 2)
    rms = float(np.sqrt(np.mean((np.polyval([c2, c1, c0], x) - y) ** 2)))
    lo, hi = float(x.min()), float(x.max())

    # fall back to the least grid point
    if c2 <= 0:
        beta, value = least(list(x), list(y))
        return {"beta": beta, "delay": value, "edge": "no minimum (parabola opens down)", "rms": rms,
                "poly": (c2, c1, c0)}
    top = -c1 / (2 * c2)
    if top < lo or top > hi:
        beta, value = least(list(x), list(y))
        return {"beta": beta, "delay": value, "edge": f"vertex {top:.3f} {'below' if top < lo else 'above'} "
                f"{lo:.2f} to {hi:.2f}", "rms": rms, "poly": (c2, c1, c0)}
    return {"beta": float(top), "delay": float(np.polyval([c2, c1, c0], top)), "edge": "", "rms": rms,
            "poly": (c2, c1, c0)}


def equal_edge(betas, t_lh, t_hl):
    """The beta where t_LH = t_HL, interpolated at the first sign change; None without one."""
    diff = [lh - hl for lh, hl in zip(t_lh, t_hl)]
    pairs = sorted(zip(betas, diff))
    for (b0, d0), (b1, d1) in zip(pairs, pairs[1:]):
        if d0 == 0:
            return b0
        if d0 * d1 < 0:
            return b0 + (b1 - b0) * d0 / (d0 - d1)
    return pairs[-1][0] if pairs[-1][1] == 0 else None
