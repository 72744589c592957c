#!/usr/bin/env python3
# Synthetic scan files for the measure tests

import os

HERE = os.path.dirname(os.path.abspath(__file__))
FOLDER = os.path.join(HERE, "measure")

VDD = 1.8
EDGE = 1e-9
LEVELS = (0.2, 0.5)
READY_ERRORS = (0.0004, -0.0009)
SAMPLE_ERRORS = (-0.002, 0.003)
STOP = 3e-6


def step(points, moment, value):
    """Append a step to `value` with a 1 ns edge at `moment`."""
    points.append((moment, points[-1][1]))
    points.append((moment + EDGE, value))


def signals(ack_lengths):
    """Corner points of out, ready, ack and held for two channels 1 us apart.

    Each channel settles 200 ns before ready rises, ack rises 50 ns after ready and
    ready falls 50 ns later. The held node tracks out until ack, holds the sample
    until 100 ns after ack, then is reset until ack falls.
    """
    out, ready, ack, held = [(0.0, LEVELS[0])], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, LEVELS[0])]
    for number, level in enumerate(LEVELS):
        base = 1e-6 + number * 1e-6
        settled = level + READY_ERRORS[number]
        sampled = level + SAMPLE_ERRORS[number]
        if number:
            step(out, base - 200e-9, settled)
            step(held, base - 200e-9, settled)
        else:
            out[0] = held[0] = (0.0, settled)
        step(ready, base, VDD)
        step(ack, base + 50e-9, VDD)
        step(held, base + 50e-9, sampled)
        step(ready, base + 100e-9, 0.0)
        fall = base + 50e-9 + ack_lengths[number]
        if fall > base + 150e-9:
            step(held, base + 150e-9, 0.0)
        step(ack, fall, 0.0)
        step(held, fall, settled)
    return out, ready, ack, held


def value_at(points, moment):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 <= moment <= time1:
            return value0 if time1 == time0 else value0 + (moment - time0) / (time1 - time0) * (value1 - value0)
    return points[-1][1]


def write(name, ack_lengths, spoil=None):
    """Write the merged table as ngspice's wrdata would, optionally spoiling one field."""
    waves = signals(ack_lengths)
    times = sorted({time for wave in waves for time, _ in wave} | {STOP})
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" time v(out) v(ready) v(ack) v(held)\n")
        for number, time in enumerate(times):
            fields = [f"{time:.9e}"] + [f"{value_at(wave, time):.9e}" for wave in waves]
            if number == spoil:
                fields[4] = "held?"
            handle.write(" " + " ".join(fields) + "\n")


def main():
    os.makedirs(FOLDER, exist_ok=True)
    write("scan_two_channels.txt", (500e-9, 500e-9))
    write("scan_garbled.txt", (500e-9, 500e-9), spoil=12)

    # the second ack falls 3 ns after it rose, before a 5 ns sample
    write("scan_short_ack.txt", (500e-9, 3e-9))
    print("wrote a two-channel scan, a garbled copy and one with a short ack")


if __name__ == "__main__":
    main()
