#!/usr/bin/env python3
"""Prints K and |delta| against a swept ground inductance, and the largest that keeps K above 1."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lna.errors import MeasurementError  # noqa: E402
from lna.tolerance import largest_holding, read_sweep  # noqa: E402


def main(path):
    k = read_sweep(path, "rollett_k", "ground_l")
    delta = read_sweep(path, "delta", "ground_l")
    s21 = read_sweep(path, "s21", "ground_l")
    for corner in k:
        for inductance in sorted(k[corner]):
            print(f"{corner} ground_l {inductance * 1e9:.3f} nH: K {k[corner][inductance]:.3f}, "
                  f"|delta| {delta[corner][inductance]:.4f}, S21 {s21[corner][inductance]:.2f} dB")
    holding, failing = largest_holding(k, 1.0)
    if holding is None:
        print(f"K is 1 or less at every corner from {failing * 1e9:.3f} nH, the least swept")
    elif failing is None:
        print(f"K is above 1 at every corner up to {holding * 1e9:.3f} nH, the most swept")
    else:
        print(f"largest ground inductance with K above 1 at every corner: {holding * 1e9:.3f} nH "
              f"(K is 1 or less somewhere at {failing * 1e9:.3f} nH)")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasurementError, IndexError) as failure:
        print(f"ground tolerance failed: {failure}", file=sys.stderr)
        sys.exit(1)
