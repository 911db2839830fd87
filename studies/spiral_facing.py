# ============================================================================
# spiral_facing.py    facing length of a spiral's two halves
# ============================================================================
"""Prints the centre-line length over which the LA half and the LB half of a
layout/spiral.py spiral run side by side one pitch apart, and that length
times the TopMetal2 sidewall coefficient of the kit's Magic extraction."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import spiral  # noqa: E402


def segments(points):
    return [(points[i], points[i + 1]) for i in range(len(points) - 1)]


def facing(w, s, d, turns):
    cell = spiral.Spiral("facing", w, s, d, turns, False)
    half_a = [(x / 1000.0, y / 1000.0) for x, y in cell.centreline_half()]
    half_b = [(-x, y) for x, y in half_a]
    pitch = w + s
    manhattan = diagonal = 0.0
    for p0, p1 in segments(half_a):
        length = math.hypot(p1[0] - p0[0], p1[1] - p0[1])
        if length < 1e-9:
            continue
        ux, uy = (p1[0] - p0[0]) / length, (p1[1] - p0[1]) / length
        for q0, q1 in segments(half_b):
            other = math.hypot(q1[0] - q0[0], q1[1] - q0[1])
            if other < 1e-9:
                continue
            if abs(abs(ux * (q1[0] - q0[0]) + uy * (q1[1] - q0[1])) / other - 1.0) > 1e-6:
                continue
            if abs(abs((q0[0] - p0[0]) * -uy + (q0[1] - p0[1]) * ux) - pitch) > 0.05:
                continue
            t0 = (q0[0] - p0[0]) * ux + (q0[1] - p0[1]) * uy
            t1 = (q1[0] - p0[0]) * ux + (q1[1] - p0[1]) * uy
            low, high = max(0.0, min(t0, t1)), min(length, max(t0, t1))
            if high <= low:
                continue
            if abs(ux) < 1e-6 or abs(uy) < 1e-6:
                manhattan += high - low
            else:
                diagonal += high - low
    return manhattan, diagonal


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--w", type=float, required=True)
    parser.add_argument("--s", type=float, required=True)
    parser.add_argument("--d", type=float, required=True)
    parser.add_argument("--turns", type=int, required=True)
    options = parser.parse_args()
    manhattan, diagonal = facing(options.w, options.s, options.d, options.turns)

    # TopMetal2 sidewall coupling of the kit's Magic extraction, aF/um
    sidewall = 227.323 / (options.s + 1.893)
    print("facing_manhattan_um = %.2f" % manhattan)
    print("facing_diagonal_um = %.2f" % diagonal)
    print("between_hand_ff = %.3f" % (sidewall * (manhattan + diagonal) / 1000.0))


if __name__ == "__main__":
    main()
