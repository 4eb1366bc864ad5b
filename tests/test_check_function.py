"""Known-answer tests of the function bench's error count."""

import json
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import check_function as cf

CASES = os.path.join(HERE, "cases")
VDD = 1.8


def load_plan():
    with open(os.path.join(CASES, "function_small_plan.json")) as handle:
        return json.load(handle)


def ideal_waves(plan, word_line_of_row=None):
    """What a working macro shows: the addressed word line and select in the high phase,
    Q settling 2 ns after each read edge."""
    step = plan["step_ps"] * 1e-12
    rises = [r * 1e-9 for r in plan["rise_ns"]]
    times = numpy.arange(0.0, rises[-1] + step / 2, step)
    waves = {"time": times, plan["supply"]: numpy.full(times.size, VDD)}
    rows = [int(n.split("wl")[1].rstrip(")")) for n in plan["word_lines"]]
    for name in plan["word_lines"] + plan["selects"] + plan["outputs"]:
        waves[name] = numpy.zeros(times.size)
    memory = {tuple(int(x) for x in k.split(",")): v for k, v in plan["initial"].items()}
    q = [0] * len(plan["outputs"])
    for k, cycle in enumerate(plan["cycles"]):
        rise, fall = rises[k], rises[k] + plan["high_ns"] * 1e-9
        high = (times >= rise + 0.5e-9) & (times <= fall + 0.3e-9)
        if cycle["ce"]:
            row, column = cycle["address"] >> 2, cycle["address"] & 3
            if row in rows:
                waves[plan["word_lines"][rows.index(row)]][high] = VDD
            waves[plan["selects"][column]][high] = VDD
            if cycle["we"]:
                for bit in range(8):
                    memory[(bit, column, row)] = cycle["data"] >> bit & 1
            else:
                q = [memory.get((bit, column, row), 0) for bit in range(8)]
                settle = numpy.searchsorted(times, rise + 2e-9)
                for bit, name in enumerate(plan["outputs"]):
                    waves[name][settle:] = VDD * q[bit]
    return waves


def ideal_init(plan):
    return {f"v({e['node']})": VDD * e["level"] for e in plan["init_nodes"]}


def write_waves(path, plan, waves):
    names = ["time", plan["supply"]] + plan["word_lines"] + plan["selects"] + plan["outputs"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for i in range(waves["time"].size):
            handle.write(" ".join(f"{waves[n][i]:.6e}" for n in names) + "\n")


class CountErrors(unittest.TestCase):
    def setUp(self):
        self.plan = load_plan()
        self.waves = ideal_waves(self.plan)
        self.init = ideal_init(self.plan)

    def total(self):
        return sum(cf.count_errors(self.plan, self.waves, self.init).values())

    def index(self, ns):
        return numpy.searchsorted(self.waves["time"], ns * 1e-9)

    def test_correct_run_has_no_error(self):
        self.assertEqual(self.total(), 0)

    def test_one_flipped_bit_counts_once(self):
        start = self.index(43 + 2)
        self.waves["v(q3)"][start:self.index(63 + 2)] = VDD - self.waves["v(q3)"][start]
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["wrong_bit"], 1)
        self.assertEqual(self.total(), 1)

    def test_unchecked_bit_is_not_compared(self):
        start = self.index(63 + 2)
        self.waves["v(q0)"][start:] = VDD - self.waves["v(q0)"][start]
        self.assertEqual(self.total(), 0)

    def test_two_word_lines_in_one_cycle(self):
        self.waves["v(xm.wl0)"][self.index(3.5):self.index(13)] = VDD
        self.assertGreaterEqual(cf.count_errors(self.plan, self.waves, self.init)["word_line"], 1)

    def test_wrong_word_line_alone(self):
        # the decoder sends the address to another row: one word line, but the wrong one
        on = slice(self.index(3), self.index(14))
        self.waves["v(xm.wl31)"][on] = 0
        self.waves["v(xm.wl1)"][on] = VDD
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["word_line"], 2)

    def test_wrong_column_select(self):
        self.waves["v(xm.cs0)"][self.index(43):self.index(54)] = 0
        self.waves["v(xm.cs2)"][self.index(43.5):self.index(53)] = VDD
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["select"], 2)

    def test_word_line_in_idle_cycle(self):
        self.waves["v(xm.wl31)"][self.index(23.5):self.index(33)] = VDD
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["word_line"], 1)

    def test_word_line_in_low_phase(self):
        self.waves["v(xm.wl31)"][self.index(16):self.index(17)] = VDD
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["word_line"], 1)

    def test_q_change_outside_read(self):
        self.waves["v(q0)"][self.index(70):self.index(71)] = VDD - self.waves["v(q0)"][self.index(70)]
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["q_change"], 1)

    def test_lost_initial_state(self):
        self.init["v(xm.xcolumn7_0.xcell31.q)"] = VDD
        self.init["v(xm.xcolumn7_0.xcell31.qb)"] = 0.0
        self.assertEqual(cf.count_errors(self.plan, self.waves, self.init)["init"], 2)

    def test_missing_waveform_fails(self):
        del self.waves["v(xm.cs3)"]
        with self.assertRaises(cf.BenchDataError):
            cf.count_errors(self.plan, self.waves, self.init)

    def test_short_run_fails(self):
        keep = self.index(50)
        self.waves = {k: v[:keep] for k, v in self.waves.items()}
        with self.assertRaises(cf.BenchDataError):
            cf.count_errors(self.plan, self.waves, self.init)

    def test_missing_initial_value_fails(self):
        self.init.pop("v(xm.xcolumn7_0.xcell31.qb)")
        with self.assertRaises(cf.BenchDataError):
            cf.count_errors(self.plan, self.waves, self.init)


class Timing(unittest.TestCase):
    """Edges placed on either side of the access, tail and lead times."""

    def setUp(self):
        self.plan = load_plan()
        self.waves = ideal_waves(self.plan)
        self.init = ideal_init(self.plan)

    def index(self, ns):
        return numpy.searchsorted(self.waves["time"], ns * 1e-9 - 1e-15)

    def errors(self):
        return cf.count_errors(self.plan, self.waves, self.init)

    def settle_q3(self, after_ns):
        # q3 goes from 0 to 1 in the read at 43 ns; hold it at 0 until after_ns past the edge
        self.waves["v(q3)"][self.index(43):self.index(43 + after_ns)] = 0

    def test_q_settling_before_the_access_time_is_right(self):
        self.settle_q3(4.3)
        self.assertEqual(sum(self.errors().values()), 0)

    def test_q_settling_after_the_access_time_is_a_wrong_bit(self):
        self.settle_q3(4.7)
        errors = self.errors()
        self.assertEqual(errors["wrong_bit"], 1)
        self.assertEqual(errors["q_change"], 1)

    def test_word_line_falling_within_the_tail(self):
        self.waves["v(xm.wl31)"][self.index(53):self.index(54.2)] = VDD
        self.assertEqual(sum(self.errors().values()), 0)

    def test_word_line_falling_after_the_tail(self):
        self.waves["v(xm.wl31)"][self.index(53):self.index(55)] = VDD
        self.assertEqual(self.errors()["word_line"], 1)

    def test_select_falling_after_the_tail(self):
        self.waves["v(xm.cs0)"][self.index(53):self.index(55)] = VDD
        self.assertEqual(self.errors()["select"], 1)

    def test_word_line_rising_after_the_lead(self):
        # the read at 63 ns selects row 0, column 1
        for name in ("v(xm.wl0)", "v(xm.cs1)"):
            self.waves[name][self.index(63):self.index(63.5)] = 0
            self.waves[name][self.index(63.3):self.index(63.5)] = VDD
        self.assertEqual(sum(self.errors().values()), 0)

    def test_word_line_rising_within_the_lead(self):
        self.waves["v(xm.wl0)"][self.index(63.1):self.index(63.5)] = VDD
        self.assertEqual(self.errors()["word_line"], 1)

    def test_select_rising_within_the_lead(self):
        self.waves["v(xm.cs1)"][self.index(63.1):self.index(63.5)] = VDD
        self.assertEqual(self.errors()["select"], 1)


class ReadFiles(unittest.TestCase):
    def test_garbled_waves_fail(self):
        with self.assertRaises(cf.BenchDataError):
            cf.read_waves(os.path.join(CASES, "function_garbled_waves.txt"))

    def test_garbled_initial_values_fail(self):
        with self.assertRaises(cf.BenchDataError):
            cf.read_init(os.path.join(CASES, "function_garbled_init.txt"))

    def test_cut_initial_values_fail(self):
        with self.assertRaises(cf.BenchDataError):
            cf.read_init(os.path.join(CASES, "function_cut_init.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(cf.BenchDataError):
            cf.read_waves(os.path.join(CASES, "no_such_file.txt"))

    def test_command_fails_without_data(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, os.path.join(HERE, "..", "benches", "check_function.py"),
                 os.path.join(CASES, "function_small_plan.json")],
                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("errors =", result.stdout)

    def test_round_trip_through_files(self):
        plan = load_plan()
        waves = ideal_waves(plan)
        with tempfile.TemporaryDirectory() as folder:
            write_waves(os.path.join(folder, "function_waves.txt"), plan, waves)
            with open(os.path.join(folder, "function_init.txt"), "w") as handle:
                handle.write("time[k] = 1.000000e-10\n")
                for name, value in ideal_init(plan).items():
                    handle.write(f"{name}[k] = {value:.6e}\n")
            result = subprocess.run(
                [sys.executable, os.path.join(HERE, "..", "benches", "check_function.py"),
                 os.path.join(CASES, "function_small_plan.json")],
                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("errors = 0", result.stdout)

    def test_command_fails_on_garbled_initial_values(self):
        plan = load_plan()
        waves = ideal_waves(plan)
        with tempfile.TemporaryDirectory() as folder:
            write_waves(os.path.join(folder, "function_waves.txt"), plan, waves)
            with open(os.path.join(CASES, "function_garbled_init.txt")) as source, \
                    open(os.path.join(folder, "function_init.txt"), "w") as target:
                target.write(source.read())
            result = subprocess.run(
                [sys.executable, os.path.join(HERE, "..", "benches", "check_function.py"),
                 os.path.join(CASES, "function_small_plan.json")],
                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("errors =", result.stdout)


if __name__ == "__main__":
    unittest.main()
