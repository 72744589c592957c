#!/usr/bin/env python3
# Synthetic sweep files for the gm/ID tests

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "sizing"))

import gmid  # noqa: E402

# square law with a narrow-width threshold shift, so that both L and W move the answers
LENGTHS = (1.0, 2.0, 4.0)
WIDTHS = (2.0, 5.0)
KPRIME = 200e-6
LAMBDA_UM = 0.1
COX = 8e-15


def threshold(width):
    return 0.4 + 0.05 / width


def rows():
    table = []
    for length in LENGTHS:
        for width in WIDTHS:
            for step in range(101):
                vgs = step * 0.01
                overdrive = vgs - threshold(width)
                if overdrive > 0:
                    current = 0.5 * KPRIME * width / length * overdrive ** 2
                    gm = KPRIME * width / length * overdrive
                else:
                    current = 1e-15
                    gm = 0.0
                gds = LAMBDA_UM / length * current
                cgg = 2 / 3 * COX * width * length
                table.append((length, width, vgs, current, gm, gds, cgg, threshold(width), max(overdrive, 0.0)))
    return table


def main():
    data = rows()
    square = os.path.join(HERE, "square_law_sweep.tsv")
    gmid.write_sweep(square, "square_law", "tt", data, generator="tests/cases/make_sweep_cases.py")

    # cut the same file short, as an interrupted run would leave it
    with open(square) as handle:
        lines = handle.readlines()
    with open(os.path.join(HERE, "truncated_sweep.tsv"), "w") as handle:
        handle.writelines(lines[:len(lines) // 2])

    # spoil one number in an otherwise whole file
    spoilt = list(lines)
    spoilt[10] = spoilt[10].replace("\t", "\tx", 1)
    with open(os.path.join(HERE, "garbled_sweep.tsv"), "w") as handle:
        handle.writelines(spoilt)
    print(f"wrote {len(data)} rows of square-law data and two spoilt copies")


if __name__ == "__main__":
    main()
