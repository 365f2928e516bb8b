import numpy as np

from gimfo.errors import Stop


class PredictionError(Stop):
    pass


def newton(residual, start, bounds, count=80, tolerance=1e-6):
    """Damped Newton on two unknowns, vectorised over their shape."""
    u, v = (np.array(value, dtype=float) for value in start)
    step = 1e-4
    for _ in range(count):
        r1, r2 = residual(u, v)
        if max(np.max(np.abs(r1)), np.max(np.abs(r2))) < tolerance:
            return u, v
        a1, a2 = residual(u + step, v)
        b1, b2 = residual(u, v + step)
        j11, j21 = (a1 - r1) / step, (a2 - r2) / step
        j12, j22 = (b1 - r1) / step, (b2 - r2) / step
        det = j11 * j22 - j12 * j21
        det = np.where(np.abs(det) < 1e-30, 1e-30, det)
        du = np.clip((r1 * j22 - r2 * j12) / det, -0.05, 0.05)
        dv = np.clip((r2 * j11 - r1 * j21) / det, -0.05, 0.05)
        u = np.clip(u - du, *bounds[0])
        v = np.clip(v - dv, *bounds[1])
    r1, r2 = residual(u, v)
    if max(np.max(np.abs(r1)), np.max(np.abs(r2))) > 1e-3:
        raise PredictionError("the operating point did not converge")
    return u, v
