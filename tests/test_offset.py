"""Known-answer tests of the offset bench's decision and bisection."""

import os
import subprocess
import sys
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import offset

VDD = 1.8
FIRE_NS = 1.0


def ramp(time, start_ns, stop_ns, first, last):
    """first before start_ns, last after stop_ns, a straight line between."""
    share = numpy.clip((time * 1e9 - start_ns) / (stop_ns - start_ns), 0, 1)
    return first + share * (last - first)


def amplifier(winner="sense_dl", part_ns=1.3, dip=0.85, points=3001):
    """Both outputs fall together to dip, then the winner goes to ground and the loser back to VDD."""
    time = numpy.linspace(0, 3e-9, points)
    together = ramp(time, FIRE_NS, FIRE_NS + 0.15, VDD, dip)
    before = time * 1e9 < part_ns
    low = numpy.where(before, together, ramp(time, part_ns, part_ns + 0.2, dip, 0))
    high = numpy.where(before, together, ramp(time, part_ns, part_ns + 0.2, dip, VDD))
    loser = "sense_dlb" if winner == "sense_dl" else "sense_dl"
    return {"time": time, "sae": ramp(time, FIRE_NS - 0.05, FIRE_NS + 0.05, 0, VDD), winner: low, loser: high}


def threshold_amplifier(offset_mv, sign=1):
    """A sense amplifier that reads one above offset_mv, deciding within the window."""
    return lambda trim, strict: sign if trim > offset_mv else -sign


class Decide(unittest.TestCase):
    def test_dl_side_falling_reads_one(self):
        decision = offset.decide(amplifier("sense_dl", part_ns=1.3), VDD)
        self.assertEqual(decision.sign, 1)
        # the outputs are VDD/2 apart halfway through their 0.2 ns parting
        self.assertAlmostEqual(decision.delay_ns, 0.4, delta=0.005)

    def test_dlb_side_falling_reads_zero(self):
        decision = offset.decide(amplifier("sense_dlb", part_ns=1.6), VDD)
        self.assertEqual(decision.sign, -1)
        self.assertAlmostEqual(decision.delay_ns, 0.7, delta=0.005)

    def test_common_dip_below_half_is_no_decision(self):
        waves = amplifier(part_ns=5.0, dip=0.6)
        self.assertIsNone(offset.decide(waves, VDD).sign)

    def test_window_cuts_a_late_decision(self):
        waves = amplifier(part_ns=2.2)
        self.assertIsNone(offset.decide(waves, VDD, window_ns=1.0).sign)
        self.assertEqual(offset.decide(waves, VDD).sign, 1)
        self.assertEqual(offset.decide(amplifier(part_ns=1.5), VDD, window_ns=1.0).sign, 1)

    def test_missing_waveform_fails(self):
        waves = amplifier()
        del waves["sense_dlb"]
        with self.assertRaises(offset.SimulationError):
            offset.decide(waves, VDD)

    def test_short_waveform_fails(self):
        waves = amplifier()
        waves["sense_dl"] = waves["sense_dl"][:-10]
        with self.assertRaises(offset.SimulationError):
            offset.decide(waves, VDD)

    def test_not_a_number_fails(self):
        waves = amplifier()
        waves["sense_dl"][500] = numpy.nan
        with self.assertRaises(offset.SimulationError):
            offset.decide(waves, VDD)

    def test_time_going_back_fails(self):
        waves = amplifier()
        waves["time"][100] = waves["time"][99]
        with self.assertRaises(offset.SimulationError):
            offset.decide(waves, VDD)

    def test_strobe_that_never_fires_fails(self):
        waves = amplifier()
        waves["sae"] = numpy.zeros_like(waves["time"])
        with self.assertRaises(offset.SimulationError):
            offset.decide(waves, VDD)


class Search(unittest.TestCase):
    def test_known_positive_offset(self):
        self.assertAlmostEqual(offset.search(threshold_amplifier(3.21)), 3.21, delta=0.08)

    def test_known_negative_offset(self):
        self.assertAlmostEqual(offset.search(threshold_amplifier(-7.5)), -7.5, delta=0.08)

    def test_swapped_outputs_fail(self):
        with self.assertRaises(offset.SimulationError):
            offset.search(threshold_amplifier(1.0, sign=-1))

    def test_offset_beyond_the_limit_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.search(threshold_amplifier(25.0))

    def test_no_decision_at_the_limit_fails(self):
        def slow(trim, strict):
            return None if strict and trim < 0 else (1 if trim > 0 else -1)
        with self.assertRaises(offset.SimulationError):
            offset.search(slow)

    def test_balanced_to_the_end_is_the_trip_point(self):
        def balanced(trim, strict):
            return None if trim == 0 else (1 if trim > 0 else -1)
        self.assertEqual(offset.search(balanced), 0.0)

    def test_limits_are_tried_strictly(self):
        asked = []
        def recording(trim, strict):
            asked.append((trim, strict))
            return 1 if trim > 2 else -1
        offset.search(recording)
        self.assertEqual(asked[:2], [(20.0, True), (-20.0, True)])
        self.assertFalse(any(strict for _, strict in asked[2:]))
        self.assertEqual(len(asked), 2 + offset.STEPS)


class Strict(unittest.TestCase):
    def waves(self, applied_mv, q_high):
        waves = amplifier()
        time = waves["time"]
        waves["dl"] = numpy.full(time.size, 1.75 + applied_mv / 2000)
        waves["dlb"] = numpy.full(time.size, 1.75 - applied_mv / 2000)
        waves["stored"] = ramp(time, 1.4, 1.5, 0, VDD if q_high else 0)
        waves["stored_b"] = VDD - waves["stored"]
        waves["q"] = waves["stored"].copy()
        return waves

    def test_arrived_input_and_following_q_pass(self):
        offset.check_strict(self.waves(20.0, True), VDD, 20.0, 1)

    def test_input_lost_in_the_column_switch_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.check_strict(self.waves(18.0, True), VDD, 20.0, 1)

    def test_q_against_the_decision_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.check_strict(self.waves(20.0, False), VDD, 20.0, 1)

    def test_latch_that_starts_set_fails(self):
        waves = self.waves(20.0, True)
        waves["stored"][:] = VDD
        waves["stored_b"][:] = 0
        with self.assertRaises(offset.SimulationError):
            offset.check_strict(waves, VDD, 20.0, 1)


class FakeSimulator:
    def __init__(self, stop_ns=offset.STOP_NS, missing=()):
        self.commands = []
        self.stop_ns = stop_ns
        self.missing = missing

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        if name in self.missing:
            raise offset.SimulationError(f"ngspice has no vector {name}")
        return numpy.linspace(0, self.stop_ns * 1e-9, 50)


class Simulator(unittest.TestCase):
    def test_error_lines_fail(self):
        with self.assertRaises(offset.SimulationError):
            offset.check_log(["Circuit: offset", "Error: no such vector v(xdut.dl)"])
        with self.assertRaises(offset.SimulationError):
            offset.check_log(["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"])
        offset.check_log(["Circuit: offset", "Note: Compatibility modes selected: hs a"])

    def test_trial_sets_both_sources_apart_by_the_trim(self):
        simulator = FakeSimulator()
        offset.Bench(simulator, "deck.sp").run(4.0)
        values = {words[1]: float(words[-1]) for words in map(str.split, simulator.commands) if words[0] == "alter"}
        self.assertAlmostEqual(values["vdrop_blb"] - values["vdrop_bl"], 0.004, places=9)
        self.assertAlmostEqual(values["vdrop_blb"] + values["vdrop_bl"], 2 * offset.DROP_V, places=9)

    def test_transient_that_stops_early_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.Bench(FakeSimulator(stop_ns=1.0), "deck.sp").run(0.0)

    def test_missing_vector_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.Bench(FakeSimulator(missing=("xdut.xsense.sense_dl",)), "deck.sp").run(0.0)

    def test_command_without_signoff_exits_non_zero(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "offset.py")],
                              env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("offset_mv", done.stdout)


if __name__ == "__main__":
    unittest.main()
