"""The pin setup and hold that the macro benches measure, on pins with known crossings."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import benchgen as bg  # noqa: E402

VDD = 1.8


def bench(late_second=True):
    b = bg.Bench("pin timing", 5.0, 3.0)
    b.cycles = [bg.Cycle(1, 1, 0, 0), bg.Cycle(1, 1, 1, 1), bg.Cycle(1, 0, 3, 1, late=late_second)]
    return b


def ramp(name, crossings_ns, start_high=False):
    """A 40 ps edge through VDD/2 at each crossing."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for t in crossings_ns:
        points += [(t - 0.02, level), (t + 0.02, VDD - level)]
        level = VDD - level
    text = " ".join(f"{t:.3f}n {v:g}" for t, v in points)
    return f"v{name} {name} 0 pwl({text})"


def run(pins, late_second=True):
    """setup_ns and hold_ns as printed, from a deck whose pins cross at the given times."""
    b = bench(late_second)
    clock = [t for k in range(len(b.cycles)) for t in (b.rise_ns(k), b.fall_ns(k))]
    lines = ["* pin timing test", ramp("clk", clock)]
    for name, values in b.sources().items():
        if name in pins:
            lines.append(ramp(name, pins[name], start_high=bool(values[0])))
        else:
            lines.append(f"v{name} {name} 0 {VDD if values[0] else 0}")
    lines += ["vsupply vdd_macro 0 1.8", "rload vdd_macro 0 1k", ".control", "tran 5p 22n",
              "let half = 0.9"] + b.pin_timing() + [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "pins.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {}
    for match in re.finditer(r"^(setup_ns|hold_ns) = (\S+)$", done.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    figures["exit"] = done.returncode
    return figures


class PinTiming(unittest.TestCase):
    # cycle 1 (rise at 11 ns): a0 and d0 move after the edge at 3 ns; cycle 2 (rise at 19 ns) is
    # late: a1 rises and we falls ahead of its edge

    def test_known_answer(self):
        figures = run({"a0": [3.37], "d0": [3.42], "a1": [18.69], "we": [18.55]})
        self.assertAlmostEqual(figures["hold_ns"], 0.42, delta=0.005)
        self.assertAlmostEqual(figures["setup_ns"], 0.45, delta=0.005)
        self.assertEqual(figures["exit"], 0)

    def test_worst_in_both_orders(self):
        figures = run({"a0": [3.47], "d0": [3.22], "a1": [18.35], "we": [18.80]})
        self.assertAlmostEqual(figures["hold_ns"], 0.47, delta=0.005)
        self.assertAlmostEqual(figures["setup_ns"], 0.65, delta=0.005)

    def test_without_late_cycles_no_setup(self):
        figures = run({"a0": [3.37], "d0": [3.42], "a1": [11.5], "we": [11.45]}, late_second=False)
        self.assertNotIn("setup_ns", figures)
        self.assertAlmostEqual(figures["hold_ns"], 0.50, delta=0.005)

    def test_missing_crossing_prints_nothing(self):
        figures = run({"a0": [3.37], "d0": [3.42], "we": [18.55]})
        self.assertNotIn("setup_ns", figures)
        self.assertNotEqual(figures["exit"], 0)


if __name__ == "__main__":
    unittest.main()
