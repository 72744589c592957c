"""Bench measurement tests"""

import cmath
import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import make_modes_cases  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases", "measure")


def exponential_step(start, final, tau, t0, stop, step):
    time, value = [], []
    t = 0.0
    while t <= stop:
        v = start if t < t0 else final + (start - final) * math.exp(-(t - t0) / tau)
        time.append(t)
        value.append(v)
        t += step
    return time, value


def two_port_runs(forward_gain, input_impedance, output_impedance):
    """Node voltages and probe current of both Tian runs for a known loop."""
    k = forward_gain + output_impedance / input_impedance
    out_run1 = -k / (1 + k)
    in_run1 = 1 / (1 + k)
    node_run2 = 1 / (1 / input_impedance + (1 + forward_gain) / output_impedance)
    forward_current = -(1 + forward_gain) * node_run2 / output_impedance
    return out_run1, in_run1, -forward_current


class SettleTime(unittest.TestCase):
    def test_exponential_steps(self):
        for start, final, tau in ((0.0, 0.6, 50e-9), (0.6, 0.15, 100e-9)):
            print(f"settle: step from {start} V to {final} V, tau {tau * 1e9:.0f} ns, 1 mV band")
            time, value = exponential_step(start, final, tau, 1e-6, 3e-6, 1e-9)
            seconds, measured = measure.settle_time(time, value, 1e-6, 1e-3, 0.5e-6)
            self.assertAlmostEqual(measured, final, places=6)
            self.assertAlmostEqual(seconds, tau * math.log(abs(final - start) / 1e-3), delta=2e-9)

    def test_last_excursion_counts_in_both_orders(self):
        print("settle: the later of two excursions sets the time, large or small")
        base = [0.0, 0.5e-6, 1.0e-6, 1.1e-6, 1.2e-6, 1.3e-6, 1.4e-6, 1.5e-6, 3e-6]
        for first, second in ((0.010, 0.002), (0.002, 0.010)):
            value = [0.5, 0.5, 0.5 + first, 0.5, 0.5 - second, 0.5, 0.5, 0.5, 0.5]
            seconds, _ = measure.settle_time(base, value, 0.5e-6, 1e-3, 0.5e-6)
            # second excursion leaves the band again and re-enters between 1.2 and 1.3 us
            expected = 1.2e-6 + (second - 1e-3) / second * 0.1e-6 - 0.5e-6
            self.assertAlmostEqual(seconds, expected, delta=1e-12)

    def test_unsettled_output_fails(self):
        print("settle: an output still ramping at the end fails")
        time = [index * 1e-9 for index in range(3001)]
        value = [0.1 + 0.01 * t / 1e-6 for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 1e-6, 1e-3, 0.5e-6)

    def test_start_after_the_window_fails(self):
        time, value = exponential_step(0.0, 0.6, 50e-9, 1e-6, 3e-6, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 2.8e-6, 1e-3, 0.5e-6)


class LoopGain(unittest.TestCase):
    def known_loop(self, frequency):
        s = 2j * math.pi * frequency
        forward = 1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 30e6)))
        input_impedance = 1 / (s * 50e-15) + 2e3
        output_impedance = 300.0
        return forward, input_impedance, output_impedance

    def test_tian_returns_the_loop_gain(self):
        print("loop: Tian's formula against a two-port with finite impedances")
        for frequency in (1.0, 1e5, 1e7, 3e8):
            forward, zin, zout = self.known_loop(frequency)
            expected = forward * zin / (zin + zout)
            gain = measure.tian_loop_gain(*two_port_runs(forward, zin, zout))
            self.assertLess(abs(gain - expected) / abs(expected), 1e-9)

    def test_swapped_nodes_are_caught(self):
        print("loop: swapping the two break nodes gives a wrong gain")
        forward, zin, zout = self.known_loop(1e6)
        out_run1, in_run1, current = two_port_runs(forward, zin, zout)
        right = measure.tian_loop_gain(out_run1, in_run1, current)
        wrong = measure.tian_loop_gain(in_run1, out_run1, current)
        self.assertGreater(abs(wrong - right) / abs(right), 0.5)

    def test_two_pole_margin(self):
        print("loop: two-pole loop, margin against the closed form")
        frequency = [10 ** (index / 50) for index in range(0, 9 * 50 + 1)]
        pole1, pole2, dc = 1e3, 20e6, 1e4
        gain = [dc / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]
        dc_db, unity, margin = measure.loop_figures(frequency, gain)
        # closed form unity frequency, then margin
        low, high = 1e3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            magnitude = dc / abs((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2))
            low, high = (middle, high) if magnitude > 1 else (low, middle)
        expected_margin = 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
        self.assertAlmostEqual(dc_db, 80.0, places=3)
        self.assertLess(abs(unity - low) / low, 0.01)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)

    def test_positive_feedback_fails(self):
        print("loop: a loop gain that starts at 180 deg fails")
        frequency = [10 ** (index / 20) for index in range(0, 161)]
        gain = [-1e3 / (1 + 1j * f / 1e3) for f in frequency]
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(frequency, gain)

    def test_no_unity_crossing_fails(self):
        frequency = [10 ** (index / 20) for index in range(0, 61)]
        gain = [1e3 + 0j for _ in frequency]
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(frequency, gain)


class ReadyErrors(unittest.TestCase):
    def scan_signal(self, levels, offsets):
        time, output, ready = [], [], []
        for index, (level, offset) in enumerate(zip(levels, offsets)):
            base = index * 1e-6
            for t, r in ((0.0, 0.0), (0.5e-6, 0.0), (0.501e-6, 1.8), (0.9e-6, 1.8), (0.901e-6, 0.0)):
                time.append(base + t)
                output.append(level + offset)
                ready.append(r)
        return time, output, ready

    def test_errors_at_each_ready(self):
        print("scan: error at each ready, worst taken in both orders")
        levels = [0.15, 0.3, 0.45, 0.6]
        for offsets in ((0.002, -0.007, 0.001, 0.0), (0.007, -0.002, 0.0, -0.001)):
            time, output, ready = self.scan_signal(levels, offsets)
            errors = measure.ready_errors(time, output, ready, levels, 0.9)
            for error, offset in zip(errors, offsets):
                self.assertAlmostEqual(error, offset, places=9)
            self.assertAlmostEqual(max(abs(error) for error in errors), 0.007, places=9)

    def test_missing_ready_fails(self):
        print("scan: a missing ready fails")
        levels = [0.15, 0.3, 0.45, 0.6]
        time, output, ready = self.scan_signal(levels, (0, 0, 0, 0))
        with self.assertRaises(measure.MeasureError):
            measure.ready_errors(time, output, ready, levels + [0.2], 0.9)


class SampleErrors(unittest.TestCase):
    LEVELS = [0.2, 0.5]

    def scan_case(self, name):
        return measure.read_table(os.path.join(CASES, name), 5)

    def test_known_samples(self):
        print("samples: held error after each ack of a two-channel scan")
        time, output, ready, ack, held = self.scan_case("scan_two_channels.txt")
        errors = measure.sample_errors(time, ready, ack, held, self.LEVELS, 0.9, 5e-9)
        self.assertEqual(len(errors), 2)
        self.assertAlmostEqual(errors[0], -0.002, places=9)
        self.assertAlmostEqual(errors[1], 0.003, places=9)
        ready_errors = measure.ready_errors(time, output, ready, self.LEVELS, 0.9)
        self.assertAlmostEqual(ready_errors[0], 0.0004, places=9)
        self.assertAlmostEqual(ready_errors[1], -0.0009, places=9)

    def test_value_between_points(self):
        print("samples: the held value is interpolated between two points")
        self.assertAlmostEqual(measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 2.5), 5.0, places=12)
        self.assertAlmostEqual(measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 1.0), 2.0, places=12)
        with self.assertRaises(measure.MeasureError):
            measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 3.5)

    def test_short_ack_fails(self):
        print("samples: an ack that falls before the sample is read fails")
        time, _, ready, ack, held = self.scan_case("scan_short_ack.txt")
        with self.assertRaises(measure.MeasureError):
            measure.sample_errors(time, ready, ack, held, self.LEVELS, 0.9, 5e-9)
        # the same file passes when the sample is read while ack is still high
        errors = measure.sample_errors(time, ready, ack, held, self.LEVELS, 0.9, 2e-9)
        self.assertAlmostEqual(errors[1], 0.003, places=9)

    def test_missing_ack_fails(self):
        print("samples: fewer acks than channels fails")
        time, _, ready, ack, held = self.scan_case("scan_two_channels.txt")
        with self.assertRaises(measure.MeasureError):
            measure.sample_errors(time, ready, ack, held, self.LEVELS + [0.3], 0.9, 5e-9)

    def test_ack_after_its_ready_fails(self):
        print("samples: an ack that comes after its ready has fallen fails")
        time, _, ready, ack, held = self.scan_case("scan_two_channels.txt")
        # end the second ready at 2.02 us, before its ack at 2.05 us
        ready = [0.0 if 2.02e-6 <= moment <= 2.1e-6 else value for moment, value in zip(time, ready)]
        with self.assertRaises(measure.MeasureError):
            measure.sample_errors(time, ready, ack, held, self.LEVELS, 0.9, 5e-9)

    def test_garbled_scan_fails(self):
        print("samples: a garbled scan file fails")
        with self.assertRaises(measure.MeasureError):
            self.scan_case("scan_garbled.txt")

    def test_command_prints_both_figures(self):
        print("samples: the scan command prints both figures and fails on bad files")
        arguments = ["--threshold", "0.9", "--levels", "0.2,0.5"]
        os.environ["SIGNOFF_DIR"] = CASES
        try:
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                self.assertEqual(measure.main(["scan", "scan_two_channels.txt"] + arguments), 0)
            self.assertIn("worst_error_mv = 0.9\n", printed.getvalue())
            self.assertIn("sample_error_mv = 3\n", printed.getvalue())
            for name in ("scan_garbled.txt", "scan_short_ack.txt", "absent.txt"):
                with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(measure.main(["scan", name] + arguments), 1, name)
        finally:
            del os.environ["SIGNOFF_DIR"]


class Modes(unittest.TestCase):
    LEVELS = [0.15 + 0.05 * channel for channel in range(8)]
    ORDER = [2, 5, 5]
    ARGUMENTS = ["--threshold", "0.9", "--wakes", "1", "--levels", ",".join(f"{level:g}" for level in LEVELS)]

    # Write the synthetic runs for each test run, beside a scan case of the wrong width
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="modes_cases_")
        make_modes_cases.write_all(cls.folder)
        shutil.copy(os.path.join(CASES, "scan_two_channels.txt"), cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_case(self, name):
        time, output, ready, ack, held, enable, *selects = measure.read_table(os.path.join(self.folder, name), 14)
        return time, output, ready, ack, held, enable, selects

    def command(self, name, *extra):
        """Exit status and printed lines of the modes command on one case."""
        printed = io.StringIO()
        os.environ["SIGNOFF_DIR"] = self.folder
        try:
            with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
                status = measure.main(["modes", name] + self.ARGUMENTS + list(extra))
        finally:
            del os.environ["SIGNOFF_DIR"]
        return status, printed.getvalue()

    def test_channels_at_each_ready(self):
        print("modes: the channel at each ready is read from sel, with en high")
        time, _, ready, _, _, enable, selects = self.run_case("modes_three_samples.txt")
        channels = measure.selected_channels(time, ready, enable, selects, 0.9)
        self.assertEqual(channels, self.ORDER)
        measure.check_order(channels, self.ORDER)

    def test_errors_against_each_channel(self):
        print("modes: errors at ready and held, each against its own channel's level")
        time, output, ready, ack, held, _, _ = self.run_case("modes_three_samples.txt")
        levels = [self.LEVELS[channel] for channel in self.ORDER]
        errors = measure.ready_errors(time, output, ready, levels, 0.9)
        held_errors = measure.sample_errors(time, ready, ack, held, levels, 0.9, 5e-9)
        for error, expected in zip(errors, (0.0004, -0.0009, 0.0006)):
            self.assertAlmostEqual(error, expected, places=9)
        for error, expected in zip(held_errors, (-0.002, 0.003, -0.0015)):
            self.assertAlmostEqual(error, expected, places=9)

    def test_wrong_order_or_count_fails(self):
        print("modes: a wrong channel, a missing or an extra ready fails")
        for order in ([2, 4, 5], [5, 5, 2], [2, 5], [2, 5, 5, 5]):
            with self.subTest(order=order), self.assertRaises(measure.MeasureError):
                measure.check_order(self.ORDER, order)

    def test_wrong_channel_case_fails(self):
        print("modes: a run that takes channel 4 where channel 5 was due fails")
        time, _, ready, _, _, enable, selects = self.run_case("modes_wrong_channel.txt")
        with self.assertRaises(measure.MeasureError):
            measure.check_order(measure.selected_channels(time, ready, enable, selects, 0.9), self.ORDER)

    def test_missing_ack_fails(self):
        print("modes: a run whose third sample is never taken fails on its ack count")
        time, _, ready, ack, held, enable, selects = self.run_case("modes_missing_ack.txt")
        measure.check_order(measure.selected_channels(time, ready, enable, selects, 0.9), self.ORDER)
        levels = [self.LEVELS[channel] for channel in self.ORDER]
        with self.assertRaises(measure.MeasureError):
            measure.sample_errors(time, ready, ack, held, levels, 0.9, 5e-9)

    def test_no_single_sel_or_en_low_fails(self):
        print("modes: two sel lines, none, or en low at a ready fails")
        time, _, ready, _, _, enable, selects = self.run_case("modes_three_samples.txt")
        both = [list(select) for select in selects]
        both[3] = list(both[2])
        none = [[0.0] * len(time) for _ in selects]
        for case_enable, case_selects in ((enable, both), (enable, none), ([0.0] * len(time), selects)):
            with self.assertRaises(measure.MeasureError):
                measure.selected_channels(time, ready, case_enable, case_selects, 0.9)

    def test_wake_count_and_power_down(self):
        print("modes: en must rise the given number of times and end low")
        time, _, _, _, _, enable, _ = self.run_case("modes_three_samples.txt")
        measure.check_wakes(time, enable, 1, 0.9)
        with self.assertRaisesRegex(measure.MeasureError, "rose 1 times"):
            measure.check_wakes(time, enable, 2, 0.9)

        # keep en high from 1 us on, so that it rises once and never falls
        held_on = [1.8 if moment >= 1e-6 else value for moment, value in zip(time, enable)]
        with self.assertRaisesRegex(measure.MeasureError, "still high"):
            measure.check_wakes(time, held_on, 1, 0.9)

    def test_command_prints_both_figures(self):
        print("modes: the command prints both figures and fails on a wrong count, channel or file")
        status, printed = self.command("modes_three_samples.txt", "--order", "2,5,5")
        self.assertEqual(status, 0)
        self.assertIn("worst_error_mv = 0.9\n", printed)
        self.assertIn("sample_error_mv = 3\n", printed)
        for name, order in (("modes_three_samples.txt", "2,5"), ("modes_three_samples.txt", "2,5,5,5"),
                            ("modes_three_samples.txt", "2,5,8"), ("modes_three_samples.txt", "2,five,5"),
                            ("modes_wrong_channel.txt", "2,5,5"), ("modes_missing_ack.txt", "2,5,5"),
                            ("scan_two_channels.txt", "2,5,5"), ("absent.txt", "2,5,5")):
            with self.subTest(name=name, order=order):
                self.assertEqual(self.command(name, "--order", order)[0], 1)
        self.assertEqual(self.command("modes_three_samples.txt", "--order", "2,5,5", "--wakes", "2")[0], 1)
        self.assertEqual(self.command("modes_three_samples.txt", "--order", "2,5,5", "--levels", "0.2,0.5")[0], 1)


def piecewise(stop, step, pieces):
    """Samples of a signal made of (start time, function of time) pieces, each to the next."""
    time, value = [], []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        function = [piece for start, piece in pieces if start <= t][-1]
        time.append(t)
        value.append(function(t))
    return time, value


def constant(level):
    return lambda t: level


def exponential_from(moment, start, final, tau):
    return lambda t: final + (start - final) * math.exp(-(t - moment) / tau)


def logic(edges, high=1.8):
    """Pieces of a logic signal that starts low and toggles at each edge."""
    return [(0.0, constant(0.0))] + [(edge, constant(high if number % 2 == 0 else 0.0))
                                     for number, edge in enumerate(edges)]


class KickRecovery(unittest.TestCase):
    def scan(self, taus, sample_gap=400e-9):
        # Two kicks of the channel at 0.4 V and 0.3 V, at 0.8 and 1.6 us, each followed by a
        # sample that kicks out by 5 mV 1 ns ahead of its ack edge, and a third kick at 2.7 us
        # after en has fallen.
        stop, step = 3e-6, 1e-9
        kicks = (0.8e-6, 1.6e-6)
        time, output = piecewise(stop, step, [
            (0.0, constant(0.4)),
            (kicks[0], exponential_from(kicks[0], 0.0, 0.4, taus[0])),
            (kicks[0] + sample_gap - 1e-9, constant(0.395)),
            (1.4e-6, constant(0.3)),
            (kicks[1], exponential_from(kicks[1], 0.0, 0.3, taus[1])),
            (kicks[1] + sample_gap - 1e-9, constant(0.295)),
            (2.7e-6, constant(0.0))])
        _, ack = piecewise(stop, step, logic([0.5e-6, kicks[0], kicks[0] + sample_gap, kicks[1],
                                              kicks[1] + sample_gap, 2.7e-6]))
        _, enable = piecewise(stop, step, logic([0.1e-6, 2.5e-6]))
        return time, output, ack, enable

    def test_recovery_of_each_kick_in_both_orders(self):
        print("kick: 0.4 V and 0.3 V kicks with 20 and 30 ns recover in tau ln(V / 1 mV), in both orders")
        for taus in ((20e-9, 30e-9), (30e-9, 20e-9)):
            time, output, ack, enable = self.scan(taus)
            recoveries = measure.kick_recoveries(time, output, ack, enable, 0.9, 1e-3)
            self.assertEqual(len(recoveries), 2)
            self.assertAlmostEqual(recoveries[0], taus[0] * math.log(400), delta=1.5e-9)
            self.assertAlmostEqual(recoveries[1], taus[1] * math.log(300), delta=1.5e-9)

    def test_unrecovered_kick_fails(self):
        print("kick: a sample that comes before out has recovered fails")
        time, output, ack, enable = self.scan((20e-9, 30e-9), sample_gap=100e-9)
        with self.assertRaises(measure.MeasureError):
            measure.kick_recoveries(time, output, ack, enable, 0.9, 1e-3)

    def test_no_kick_while_enabled_fails(self):
        print("kick: a run with no kick while en is high fails")
        time, output, ack, enable = self.scan((20e-9, 30e-9))
        with self.assertRaises(measure.MeasureError):
            measure.kick_recoveries(time, output, ack, [0.0] * len(time), 0.9, 1e-3)


class WakeTime(unittest.TestCase):
    def scan(self, taus, ready_delay=1.5e-6):
        # Two wake-ups from en at 0.5 and 3.5 us, each holding out at 0.53 V for 100 ns and
        # then settling to 0.15 V, with ready ready_delay after en.
        stop, step = 6e-6, 1e-9
        wakes = (0.5e-6, 3.5e-6)
        pieces = [(0.0, constant(0.53))]
        for wake, tau in zip(wakes, taus):
            pieces += [(wake - 0.4e-6, constant(0.53)),
                       (wake + 100e-9, exponential_from(wake + 100e-9, 0.53, 0.15, tau))]
        time, output = piecewise(stop, step, pieces)
        _, enable = piecewise(stop, step, logic([wakes[0], 2.5e-6, wakes[1], 5.5e-6]))
        readies = [wake + ready_delay + offset for wake in wakes for offset in (0.0, 0.1e-6)]
        _, ready = piecewise(stop, step, logic(readies))
        return time, output, ready, enable

    def test_wake_of_each_scan_in_both_orders(self):
        print("wake: 100 ns and a 25 or 40 ns settle from 0.53 to 0.15 V, in both orders")
        for taus in ((25e-9, 40e-9), (40e-9, 25e-9)):
            time, output, ready, enable = self.scan(taus)
            wakes = measure.wake_times(time, output, ready, enable, 0.9, 1e-3)
            self.assertEqual(len(wakes), 2)
            for wake, tau in zip(wakes, taus):
                self.assertAlmostEqual(wake, 100e-9 + tau * math.log(380), delta=1.5e-9)

    def test_ready_before_the_output_settles_fails(self):
        print("wake: a ready that comes while out still moves fails")
        time, output, ready, enable = self.scan((25e-9, 40e-9), ready_delay=200e-9)
        with self.assertRaises(measure.MeasureError):
            measure.wake_times(time, output, ready, enable, 0.9, 1e-3)

    def test_missing_ready_or_en_fails(self):
        print("wake: an en with no ready after it, or no en, fails")
        time, output, ready, enable = self.scan((25e-9, 40e-9))
        with self.assertRaises(measure.MeasureError):
            measure.wake_times(time, output, [0.0] * len(time), enable, 0.9, 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.wake_times(time, output, ready, [0.0] * len(time), 0.9, 1e-3)


class Files(unittest.TestCase):
    def test_bad_files_fail(self):
        for name, columns in (("garbled.txt", 2), ("truncated.txt", 2),
                              ("short_header.txt", 5), ("backwards.txt", 2)):
            print(f"files: {name} must fail")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name), columns)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "absent.txt"), 2)

    def test_command_prints_figure(self):
        print("files: the settle command prints its figure")
        time, value = exponential_step(0.0, 0.6, 50e-9, 1e-6, 3e-6, 1e-9)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "wake.txt"), "w") as handle:
                handle.write(" time v(out)\n")
                for t, v in zip(time, value):
                    handle.write(f" {t:.9e} {v:.9e}\n")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                self.assertEqual(measure.main(["settle", "wake.txt", "--name", "x_us", "--start", "1e-6"]), 0)
                self.assertEqual(measure.main(["settle", "absent.txt", "--name", "x_us", "--start", "1e-6"]), 1)
            finally:
                del os.environ["SIGNOFF_DIR"]



def neighbour_sweep(bend_at, slope, direction=1.0, inner_gain=0.5, pin_resistance=10e3):
    """A sweep of the off input with the selected channel bending away above `bend_at`."""
    level = [round(0.01 * step, 2) for step in range(361)]
    out = [0.3 + direction * slope * max(0.0, value - bend_at) ** 2 for value in level]
    inner = [inner_gain * value for value in level]
    pin = [-max(0.0, value - 3.0) / pin_resistance for value in level]
    return level, out, inner, [1.8] * len(level), [3.3] * len(level), pin


def sense_sweep(release, hold, top=1.62, rate=50e3, step=10e-9):
    """vdd from 0 V up to `top` and back at `rate` V/s, with vlim moving 50 mV/ns to 2 V from the
    moment vdd passes `release` on the way up and back to 0 V once it falls through `hold`."""
    time, vdd, vlim = [], [], []
    rise = top / rate
    t, level = 0.0, 0.0
    while t <= 2 * rise:
        supply = rate * t if t <= rise else top - rate * (t - rise)
        released = supply >= release if t <= rise else supply > hold
        level = min(2.0, level + 0.05e9 * step) if released else max(0.0, level - 0.05e9 * step)
        time.append(t)
        vdd.append(supply)
        vlim.append(level)
        t += step
    return time, vdd, vlim


class Sense(unittest.TestCase):
    def test_known_release_and_hold(self):
        print("measure: vdd at the release and at the hold, in both orders")
        release, hold = measure.sense_thresholds(*sense_sweep(1.0, 0.7, step=1e-9), 0.1)
        # vlim takes 2 ns to rise to 0.1 V and 38 ns to fall to it, while vdd moves 50 mV/us
        self.assertAlmostEqual(release, 1.0 + 0.1e-3, delta=2e-4)
        self.assertAlmostEqual(hold, 0.7 - 1.9e-3, delta=2e-4)
        release, hold = measure.sense_thresholds(*sense_sweep(0.7, 1.0, step=1e-9), 0.1)
        self.assertAlmostEqual(release, 0.7 + 0.1e-3, delta=2e-4)
        self.assertAlmostEqual(hold, 1.0 - 1.9e-3, delta=2e-4)

    def test_missing_events_fail(self):
        print("measure: no release, no hold, vlim released from the start or vdd never falling fails")
        time, vdd, vlim = sense_sweep(1.0, 0.7)
        with self.assertRaises(measure.MeasureError):
            measure.sense_thresholds(time, vdd, [0.0] * len(vlim), 0.1)
        with self.assertRaises(measure.MeasureError):
            measure.sense_thresholds(time, vdd, [0.0] + [2.0] * (len(vlim) - 1), 0.1)
        with self.assertRaises(measure.MeasureError):
            measure.sense_thresholds(time, vdd, [2.0] * len(vlim), 0.1)
        with self.assertRaises(measure.MeasureError):
            measure.sense_thresholds(time, sorted(vdd), vlim, 0.1)

    def test_command_prints_both_figures_and_fails_on_bad_data(self):
        print("measure: the sense command prints both figures and fails on a missing or garbled file")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "sense.txt"), "w") as handle:
                handle.write(" time v(vdd) v(vlim)\n")
                for row in zip(*sense_sweep(1.1, 0.8, step=20e-9)):
                    handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            with open(os.path.join(folder, "garbled.txt"), "w") as handle:
                handle.write(" time v(vdd) v(vlim)\n0 0 0\n1e-6 0.05\n")
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                self.assertEqual(measure.main(["sense", os.path.join(folder, "sense.txt")]), 0)
            figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
            self.assertAlmostEqual(float(figures["release_vdd"]), 1.1, delta=2e-3)
            self.assertAlmostEqual(float(figures["hold_vdd"]), 0.8 - 1.9e-3, delta=2e-3)
            for name in ("absent.txt", "garbled.txt"):
                with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(measure.main(["sense", os.path.join(folder, name)]), 1)


class Neighbour(unittest.TestCase):
    def test_known_shift_headroom_and_pin(self):
        print("measure: an off input's shift, its inner headroom and pin current at vddh")
        figures = measure.neighbour_figures(*neighbour_sweep(2.0, 0.01), 0.3, 3.3, 1e-3)
        self.assertAlmostEqual(figures["shift"], 0.01 * 1.3 ** 2, delta=1e-9)
        self.assertAlmostEqual(figures["headroom"], 1.8 - 0.5 * 3.3, delta=1e-9)
        self.assertAlmostEqual(figures["pin"], 0.3 / 10e3, delta=1e-12)
        self.assertAlmostEqual(figures["quiet_low"], 0.0)
        # out leaves the 1 mV band once 0.01 (x - 2)^2 passes 1e-3, above 2.316 V
        self.assertAlmostEqual(figures["quiet_high"], 2.31, delta=1e-9)

    def test_shift_in_either_direction(self):
        print("measure: a shift down counts as one up, and a lower bend gives a narrower range")
        up = measure.neighbour_figures(*neighbour_sweep(2.0, 0.01), 0.3, 3.3, 1e-3)
        down = measure.neighbour_figures(*neighbour_sweep(2.0, 0.01, direction=-1.0), 0.3, 3.3, 1e-3)
        self.assertAlmostEqual(up["shift"], -down["shift"], delta=1e-12)
        self.assertEqual(up["quiet_high"], down["quiet_high"])
        early = measure.neighbour_figures(*neighbour_sweep(1.0, 0.01), 0.3, 3.3, 1e-3)
        self.assertLess(early["quiet_high"], up["quiet_high"])

    def test_excursion_below_the_reference(self):
        print("measure: an excursion below the reference bounds the range from below")
        level, out, inner, vdd, vddh, pin = neighbour_sweep(3.0, 0.01)
        out = [value + (0.002 if level_value < 0.1 else 0.0) for value, level_value in zip(out, level)]
        figures = measure.neighbour_figures(level, out, inner, vdd, vddh, pin, 0.3, 3.3, 1e-3)
        self.assertAlmostEqual(figures["quiet_low"], 0.1, delta=1e-9)

    def test_level_outside_the_sweep_fails(self):
        print("measure: a test level beyond the sweep or a moving supply fails")
        with self.assertRaises(measure.MeasureError):
            measure.neighbour_figures(*neighbour_sweep(2.0, 0.01), 0.3, 3.7, 1e-3)
        level, out, inner, vdd, vddh, pin = neighbour_sweep(2.0, 0.01)
        vdd[100] = 1.7
        with self.assertRaises(measure.MeasureError):
            measure.neighbour_figures(level, out, inner, vdd, vddh, pin, 0.3, 3.3, 1e-3)

    def test_command_on_missing_or_garbled_data_fails(self):
        print("measure: the neighbour command fails on a missing or garbled file")
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "garbled.txt")
            with open(garbled, "w") as handle:
                handle.write("v-sweep v(out) v(inner) v(vdd) v(vddh) i(vpin)\n0 0.3 0 1.8 3.3 0\n0.01 nan 0 1.8 3.3 0\n")
            for path in (os.path.join(folder, "absent.txt"), garbled):
                with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(measure.main(["neighbour", path]), 1)


if __name__ == "__main__":
    unittest.main()
