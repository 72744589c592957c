# Synthetic mode runs for the measure tests

import os

VDD = 1.8
EDGE = 1e-9
LEVELS = tuple(0.15 + 0.05 * channel for channel in range(8))
ORDER = (2, 5, 5)
READY_ERRORS = (0.0004, -0.0009, 0.0006)
SAMPLE_ERRORS = (-0.002, 0.003, -0.0015)
WAKE = 0.5e-6
POWER_DOWN = 4e-6
STOP = 4.5e-6


def step(points, moment, value):
    """Append a step to `value` with a 1 ns edge at `moment`, on a whole picosecond."""
    moment = round(moment, 12)
    points.append((moment, points[-1][1]))
    points.append((round(moment + EDGE, 12), value))


def signals(order, acks):
    """Corner points of out, ready, ack, held, en and sel0 to sel7 for one sample a microsecond.

    en rises at 0.5 us with the first channel selected and falls at 4 us. Ready rises at 1, 2 and
    3 us and falls 100 ns later, and a channel that differs from the one before is selected 50 ns
    after that. ack rises 50 ns after ready for each sample in `acks` and falls 500 ns later. The
    held node tracks out, holds the sample for 100 ns after ack and is reset until ack falls.
    """
    out, ready, ack, held = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    enable = [(0.0, 0.0)]
    selects = [[(0.0, 0.0)] for _ in range(8)]
    step(enable, WAKE, VDD)
    step(selects[order[0]], WAKE, VDD)
    step(out, WAKE, LEVELS[order[0]] + READY_ERRORS[0])
    step(held, WAKE, LEVELS[order[0]] + READY_ERRORS[0])
    for number, channel in enumerate(order):
        base = 1e-6 + number * 1e-6
        settled = LEVELS[channel] + READY_ERRORS[number]
        if number and channel != order[number - 1]:
            step(selects[order[number - 1]], base - 0.9e-6, 0.0)
            step(selects[channel], base - 0.85e-6, VDD)
        if number:
            step(out, base - 0.8e-6, settled)
            step(held, base - 0.8e-6, settled)
        step(ready, base, VDD)
        if number in acks:
            step(ack, base + 50e-9, VDD)
            step(held, base + 50e-9, LEVELS[channel] + SAMPLE_ERRORS[number])
            step(held, base + 150e-9, 0.0)
            step(ack, base + 550e-9, 0.0)
            step(held, base + 550e-9, settled)
        step(ready, base + 100e-9, 0.0)
    step(enable, POWER_DOWN, 0.0)
    step(selects[order[-1]], POWER_DOWN, 0.0)
    return [out, ready, ack, held, enable] + selects


def value_at(points, moment):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 <= moment <= time1:
            return value0 if time1 == time0 else value0 + (moment - time0) / (time1 - time0) * (value1 - value0)
    return points[-1][1]


def write(folder, name, order=ORDER, acks=(0, 1, 2)):
    """Write the merged table as ngspice's wrdata would."""
    waves = signals(order, acks)
    times = sorted({time for wave in waves for time, _ in wave} | {STOP})
    names = ["v(out)", "v(ready)", "v(ack)", "v(held)", "v(en)"] + [f"v(sel{channel})" for channel in range(8)]
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for time in times:
            fields = [f"{time:.9e}"] + [f"{value_at(wave, time):.9e}" for wave in waves]
            handle.write(" " + " ".join(fields) + "\n")


def write_all(folder):
    """Write the three runs that the measure tests read into `folder`."""
    write(folder, "modes_three_samples.txt")

    # the second sample is taken on channel 4 where channel 5 was due
    write(folder, "modes_wrong_channel.txt", order=(2, 4, 5))

    # the ADC never takes the third sample
    write(folder, "modes_missing_ack.txt", acks=(0, 1))
