# ============================================================================
# spiral_rac.py    filament solution of spiral turn resistance ratio
# ============================================================================

import os

# one thread, the machine is shared
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import argparse
import math
import sys

import numpy as np

MU0 = 4.0e-7 * math.pi
SHEET = 0.011          # ohm/sq, TopMetal2
THICK = 3.0            # um, TopMetal2
SIGMA = 1.0 / (SHEET * THICK * 1.0e-6)

# closed form in lib/spiral.tcl
FIT = {"a": 0.3702, "b": 0.8584, "c": 0.9135, "e": 0.3897, "g": 0.8713}

WIDTHS = (4.0, 6.0, 8.0, 12.0)
TURNS = (1, 2, 3, 4)
LEVEL = 3


class StudyError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StudyError(message)


# ---------------------------------------------------------------- closed form

def kac_fit(w, n, f, fit=FIT):
    return 1.0 + fit["a"] * (w / 8.0) ** fit["b"] * (f / 5.8e9) ** fit["c"] \
        * (1.0 + fit["e"] * (n - 1) ** fit["g"])


# ---------------------------------------------------------------- mesh

def edges(size, count):
    # Cosine grading blended with uniform keeps the edge cells near a tenth
    # of the 1.2 um skin depth without slivers.
    i = np.arange(count + 1) / count
    return size * (0.7 * (1.0 - np.cos(math.pi * i)) / 2.0 + 0.3 * i)


def mesh(w, s, n, level, diameter):
    # Only the lower half of the thickness is meshed, the upper half being its
    # mirror image, because no ground plane is near the strip.
    nx = int(math.ceil(2.0 * w * level))
    ny = 2 * int(math.ceil(4.0 * level))
    xs = edges(w, nx)
    ys = edges(THICK, ny)[: ny // 2 + 1]
    cells = []
    owner = []
    sign = []
    sides = [(1.0, 0.0)]
    if diameter > 0.0:
        sides.append((-1.0, diameter + w))
    for direction, offset in sides:
        for k in range(n):
            left = k * (w + s)
            for ix in range(nx):
                for iy in range(ny // 2):
                    x1 = left + xs[ix]
                    x2 = left + xs[ix + 1]
                    if direction < 0.0:
                        x1, x2 = -x2 - offset, -x1 - offset
                    cells.append((x1, x2, ys[iy], ys[iy + 1]))
                    owner.append(k if direction > 0.0 else n + k)
                    sign.append(direction)
    return np.array(cells), np.array(owner), np.array(sign)


# ---------------------------------------------------------------- kernel

def phi(u, v):
    # Fourth antiderivative of ln(u^2 + v^2), even in u and v.
    u = np.abs(u)
    v = np.abs(v)
    r2 = u * u + v * v
    uu = u * u
    vv = v * v
    with np.errstate(divide="ignore", invalid="ignore"):
        log = np.where(r2 > 0.0, np.log(np.where(r2 > 0.0, r2, 1.0)), 0.0)
        at_v = np.where(u > 0.0, np.arctan(v / np.where(u > 0.0, u, 1.0)), 0.5 * math.pi)
        at_u = np.where(v > 0.0, np.arctan(u / np.where(v > 0.0, v, 1.0)), 0.5 * math.pi)
    return (uu * vv / 4.0 - uu * uu / 24.0 - vv * vv / 24.0) * log \
        + uu * u * v / 3.0 * at_v + u * vv * v / 3.0 * at_u - 25.0 / 24.0 * uu * vv


def mean_log(a, b):
    # mean of ln r between every cell of a (rows) and b (columns), r in um
    ax1, ax2, ay1, ay2 = (a[:, i][:, None] for i in range(4))
    bx1, bx2, by1, by2 = (b[:, i][None, :] for i in range(4))
    area = (ax2 - ax1) * (ay2 - ay1) * (bx2 - bx1) * (by2 - by1)

    # exact for near pairs
    us = ((ax2 - bx1, 1.0), (ax2 - bx2, -1.0), (ax1 - bx1, -1.0), (ax1 - bx2, 1.0))
    vs = ((ay2 - by1, 1.0), (ay2 - by2, -1.0), (ay1 - by1, -1.0), (ay1 - by2, 1.0))
    total = 0.0
    for u, su in us:
        for v, sv in vs:
            total = total + su * sv * phi(u, v)
    exact = 0.5 * total / area

    # centroid with second moments for far pairs
    dx = 0.5 * (ax1 + ax2 - bx1 - bx2)
    dy = 0.5 * (ay1 + ay2 - by1 - by2)
    r2 = dx * dx + dy * dy
    var_x = ((ax2 - ax1) ** 2 + (bx2 - bx1) ** 2) / 12.0
    var_y = ((ay2 - ay1) ** 2 + (by2 - by1) ** 2) / 12.0
    with np.errstate(divide="ignore", invalid="ignore"):
        far = 0.5 * np.log(r2) + 0.5 * (var_x - var_y) * (dy * dy - dx * dx) / (r2 * r2)
    size = np.hypot(ax2 - ax1, ay2 - ay1) + np.hypot(bx2 - bx1, by2 - by1)
    return np.where(r2 > (4.0 * size) ** 2, far, exact)


# ---------------------------------------------------------------- solve

def solve(w, s, n, f, level=LEVEL, diameter=0.0):
    """Resistance ratio of n turns in series, one side of the spiral."""
    if not all(math.isfinite(value) for value in (w, s, f, diameter)):
        raise StudyError("w, s, f and diameter must be finite numbers")
    if not (w > 0.0 and s > 0.0 and f > 0.0 and diameter >= 0.0):
        raise StudyError("w, s and f must be positive and diameter not negative")
    if level < 1 or level > 6:
        raise StudyError("level must be from 1 to 6")
    if n < 1 or n > 8:
        raise StudyError("n must be from 1 to 8")
    cells, owner, sign = mesh(w, s, n, level, diameter)
    count = len(cells)
    groups = owner.max() + 1
    area = (cells[:, 1] - cells[:, 0]) * (cells[:, 3] - cells[:, 2]) * 1.0e-12

    # per unit length impedance, block by block to bound memory
    omega = 2.0 * math.pi * f
    mirror = cells.copy()
    mirror[:, 2] = THICK - cells[:, 3]
    mirror[:, 3] = THICK - cells[:, 2]
    z = np.empty((count, count), dtype=complex)
    block = 128
    for start in range(0, count, block):
        stop = min(start + block, count)
        rows = cells[start:stop]
        z[start:stop, :] = -1j * omega * MU0 / (2.0 * math.pi) \
            * (mean_log(rows, cells) + mean_log(rows, mirror))
    z[np.diag_indices(count)] += 1.0 / (SIGMA * area)

    # unit current in every conductor, half of it in the meshed half
    incidence = np.zeros((count, groups))
    incidence[np.arange(count), owner] = 1.0
    current = np.array([sign[owner == k][0] for k in range(groups)])
    x = np.linalg.solve(z, incidence)
    volts = np.linalg.solve(incidence.T @ x, 0.5 * current)
    power = np.real(np.sum(volts * np.conj(current)))
    rdc = groups / (SIGMA * w * THICK * 1.0e-12)
    return power / rdc


# ---------------------------------------------------------------- refit

def refit(points):
    """Least squares of the closed form at 5.8 GHz, relative error in k."""
    data = np.array(points)
    w, n, k = data[:, 0], data[:, 1], data[:, 2]
    params = np.array([FIT["a"], FIT["b"], FIT["e"], FIT["g"]])

    def model(p):
        return 1.0 + p[0] * (w / 8.0) ** p[1] * (1.0 + p[2] * (n - 1.0) ** p[3])

    damping = 1.0e-3
    for _ in range(200):
        residual = model(params) / k - 1.0
        jac = np.empty((len(k), 4))
        for i in range(4):
            step = np.zeros(4)
            step[i] = 1.0e-7 * max(abs(params[i]), 1.0)
            jac[:, i] = ((model(params + step) / k - 1.0) - residual) / step[i]
        normal = jac.T @ jac
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jac.T @ residual)
        trial = params + move
        if np.sum((model(trial) / k - 1.0) ** 2) < np.sum(residual ** 2):
            params = trial
            damping *= 0.3
        else:
            damping *= 10.0
    fit = dict(FIT)
    fit.update(a=params[0], b=params[1], e=params[2], g=params[3])
    return fit


# ---------------------------------------------------------------- main

def main(argv):
    parser = Parser(description="turn resistance ratio by filament solution")
    parser.add_argument("--w", type=float, help="trace width, um")
    parser.add_argument("--n", type=int, help="number of turns")
    parser.add_argument("--s", type=float, default=2.1, help="turn spacing, um")
    parser.add_argument("--f", type=float, default=5.8e9, help="frequency, Hz")
    parser.add_argument("--level", type=int, default=LEVEL, help="mesh level")
    parser.add_argument("--diameter", type=float, default=0.0,
                        help="inner diameter, um, to add the far side of the spiral")
    parser.add_argument("--table", action="store_true", help="widths 4 to 12 um, turns 1 to 4")
    parser.add_argument("--converge", action="store_true", help="levels 1 to LEVEL+1")
    args = parser.parse_args(argv)

    if args.table:
        points = []
        worst = 0.0
        print("   w   n   kac_field   kac_fit   fit_error")
        for w in WIDTHS:
            for n in TURNS:
                field = solve(w, args.s, n, args.f, args.level, args.diameter)
                fit = kac_fit(w, n, args.f)
                error = fit / field - 1.0
                worst = max(worst, abs(error))
                points.append((w, n, field))
                print(f"{w:4.0f} {n:3d}   {field:9.4f}   {fit:7.4f}   {100 * error:+7.2f} %")
        print(f"largest fit error {100 * worst:.2f} %")
        if worst > 0.10 and abs(args.f - 5.8e9) < 1.0:
            new = refit(points)
            print("refit " + " ".join(f"{key} {new[key]:.4f}" for key in ("a", "b", "e", "g")))
            for w, n, field in points:
                print(f"{w:4.0f} {n:3d}   {field:9.4f}   {kac_fit(w, n, args.f, new):7.4f}   "
                      f"{100 * (kac_fit(w, n, args.f, new) / field - 1.0):+7.2f} %")
        return 0

    if args.w is None or args.n is None:
        raise StudyError("give --w and --n, or --table")
    if args.converge:
        for level in range(1, args.level + 2):
            print(f"level {level}  kac {solve(args.w, args.s, args.n, args.f, level, args.diameter):.5f}")
        return 0
    field = solve(args.w, args.s, args.n, args.f, args.level, args.diameter)
    fit = kac_fit(args.w, args.n, args.f)
    print(f"w {args.w:g} n {args.n} s {args.s:g} f {args.f:g} kac_field {field:.5f} "
          f"kac_fit {fit:.5f} fit_error {100 * (fit / field - 1.0):+.2f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, ValueError, np.linalg.LinAlgError) as problem:
        print(f"spiral_rac: {problem}", file=sys.stderr)
        sys.exit(1)
