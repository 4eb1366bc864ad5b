"""Known-answer tests of the read-path model's own arithmetic."""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
import blocks  # noqa: E402
import read_path  # noqa: E402

CASES = HERE / "cases"


def pulse_split(current, conductance, pulse, strobe, bitline, dataline, step=1e-13):
    time = numpy.arange(0.0, strobe + step / 2, step)
    return read_path.shared_split(time, lambda moment, drop: current if moment < pulse else 0.0,
                                  lambda moment, drop, data: conductance, strobe, bitline, dataline)


class SharedSplit(unittest.TestCase):
    def test_switch_held_on(self):
        # 100 uA for 0.2 ns onto 30 fF and 40 fF through 1 kohm, strobe 0.05 ns after the pulse
        current, conductance, bitline, dataline = 100e-6, 1e-3, 30e-15, 40e-15
        tau = read_path.switch_lag(conductance, bitline, dataline)
        self.assertAlmostEqual(tau, 17.142857e-12, delta=1e-16)
        expected = current / 70e-15 * (0.2e-9 - tau * (1 - math.exp(-0.2e-9 / tau)) * math.exp(-0.05e-9 / tau))
        self.assertAlmostEqual(pulse_split(current, conductance, 0.2e-9, 0.25e-9, bitline, dataline),
                               expected, delta=expected * 1e-4)
        self.assertAlmostEqual(expected, 0.28439, delta=1e-5)

    def test_switch_open_keeps_data_line(self):
        # with the switch open the data line never moves
        self.assertAlmostEqual(pulse_split(100e-6, 0.0, 0.2e-9, 0.25e-9, 30e-15, 40e-15), 0.0, delta=1e-9)

    def test_capacitance_counts(self):
        # twice the capacitance, half the split: a factor of 2 in either term shows
        one = pulse_split(100e-6, 1e-1, 0.2e-9, 0.5e-9, 30e-15, 40e-15)
        two = pulse_split(100e-6, 1e-1, 0.2e-9, 0.5e-9, 60e-15, 80e-15)
        self.assertAlmostEqual(one, 100e-6 * 0.2e-9 / 70e-15, delta=1e-5)
        self.assertAlmostEqual(two, one / 2, delta=1e-5)


class Tail(unittest.TestCase):
    def test_known_values(self):
        self.assertAlmostEqual(read_path.q_function(0.0), 0.5)
        self.assertAlmostEqual(read_path.q_function(6.0) / 9.8659e-10, 1.0, delta=1e-4)
        # below the smallest double the series takes over: Q(40) = 3.656e-350
        self.assertAlmostEqual(read_path.log10_q(40.0), math.log10(3.655893540915e0) - 350, delta=1e-3)
        self.assertAlmostEqual(read_path.log10_q(20.0), math.log10(2.753624118e-89), delta=1e-6)
        self.assertEqual(read_path.probability_text(math.log10(3.655893540915e0) - 350), "3.656e-350")

    def test_failure_terms(self):
        # 100 mV of split against 4 mV offset and 3 mV split sigma: a 20-sigma margin
        fail = read_path.failure(0.100, 0.0, 0.004, 0.003, 0.0, (0.3, 0.2), (0.05, 0.04))
        self.assertAlmostEqual(fail.sense_sigmas, 20.0)
        self.assertAlmostEqual(fail.cell_sigmas, 5.0)
        self.assertAlmostEqual(10 ** fail.cell_log, read_path.q_function(6.0) + read_path.q_function(5.0), delta=1e-12)
        self.assertAlmostEqual(fail.sense_log, math.log10(2.753624118e-89), delta=1e-6)
        # terms far below the smallest double still add up
        self.assertAlmostEqual(read_path.log10_sum(-400.0, -400.0), -400.0 + math.log10(2), delta=1e-9)
        # the systematic offset eats into the split whatever its sign
        for systematic in (0.010, -0.010):
            self.assertAlmostEqual(read_path.failure(0.100, systematic, 0.004, 0.003, 0.0, (0.3, 0.3),
                                                     (0.01, 0.01)).sense_sigmas, 18.0)


class Butterfly(unittest.TestCase):
    def test_step_inverters(self):
        # ideal inverters switching at 0.4 and 0.5 of a 1 V supply: lobes of 0.4 and 0.5
        x = numpy.linspace(0.0, 1.0, 20001)
        one = numpy.clip((0.4 - x) / 1e-4 + 0.5, 0.0, 1.0)
        two = numpy.clip((0.5 - x) / 1e-4 + 0.5, 0.0, 1.0)
        lobes = sorted(blocks.largest_square(x, one, two))
        self.assertAlmostEqual(lobes[0], 0.4, delta=2e-3)
        self.assertAlmostEqual(lobes[1], 0.5, delta=2e-3)

    def test_no_butterfly_fails(self):
        x = numpy.linspace(0.0, 1.0, 101)
        with self.assertRaises(blocks.SimulationError):
            blocks.largest_square(x, x, x)


class ParameterFiles(unittest.TestCase):
    def test_missing_table(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.table(CASES / "model_no_such_table.txt", ["current"])

    def test_garbled_table(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.table(CASES / "model_table_garbled.txt", ["current", "level"])

    def test_short_table(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.switch_table(CASES / "model_switch_short.txt", 37)

    def test_garbled_figure(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.figures("closed_imag = 1.2e-1x\n")

    def test_cell_lines(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.subcircuit("* nothing here\n", "hacsa_cell")

    def test_model_without_its_inputs(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with tempfile.TemporaryDirectory():
                self.assertEqual(read_path.main([]), 1)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
