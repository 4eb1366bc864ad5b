"""Known-answer tests of the offset bench's decision and bisection."""

import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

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


def amplifier(winner="sense_dl", part_ns=1.3, dip=0.85, points=4001):
    """Both outputs fall together to dip, then the winner goes to ground and the loser back to VDD."""
    time = numpy.linspace(0, 4e-9, points)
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


class Crossing(unittest.TestCase):
    def test_rising_edge_is_interpolated(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
        wave = numpy.array([0.0, 0.2, 1.0, 1.8])
        self.assertAlmostEqual(offset.first_crossing(time, wave, 0.9, 0.0, rising=True) * 1e9, 1.875, places=9)

    def test_falling_edge_is_interpolated(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
        wave = numpy.array([1.8, 1.6, 0.4, 0.0])
        self.assertAlmostEqual(offset.first_crossing(time, wave, 0.9, 0.0, rising=False) * 1e9, 1.5833333333, places=6)

    def test_crossing_before_the_start_is_skipped(self):
        time = numpy.linspace(0, 4e-9, 5)
        wave = numpy.array([0.0, 1.8, 0.0, 1.8, 1.8])
        self.assertAlmostEqual(offset.first_crossing(time, wave, 0.9, 1.5e-9, rising=True) * 1e9, 2.5, places=9)

    def test_no_crossing(self):
        time = numpy.linspace(0, 4e-9, 5)
        self.assertIsNone(offset.first_crossing(time, numpy.zeros(5), 0.9, 0.0, rising=True))

    def test_coarse_steps_give_the_decision_time(self):
        # 50 ps steps: without interpolation the decision would come out up to a step late
        decision = offset.decide(amplifier("sense_dl", part_ns=1.3, points=61), VDD)
        self.assertAlmostEqual(decision.delay_ns, 0.4, delta=0.002)


def reversal(first, first_ns, second_ns):
    """The outputs part one way at first_ns, then swap and part the other way at second_ns."""
    time = numpy.linspace(0, 3e-9, 3001)
    sign = 1 if first == "sense_dl" else -1
    apart = sign * (ramp(time, first_ns, first_ns + 0.2, 0, VDD) - ramp(time, second_ns, second_ns + 0.4, 0, 2 * VDD))
    sense_dlb = VDD / 2 + apart / 2
    sense_dl = VDD / 2 - apart / 2
    return {"time": time, "sae": ramp(time, FIRE_NS - 0.05, FIRE_NS + 0.05, 0, VDD),
            "sense_dl": sense_dl, "sense_dlb": sense_dlb}


class FirstParting(unittest.TestCase):
    def test_dl_side_first(self):
        decision = offset.decide(reversal("sense_dl", 1.2, 2.0), VDD)
        self.assertEqual(decision.sign, 1)
        self.assertAlmostEqual(decision.delay_ns, 0.3, delta=0.005)

    def test_dlb_side_first(self):
        decision = offset.decide(reversal("sense_dlb", 1.2, 2.0), VDD)
        self.assertEqual(decision.sign, -1)
        self.assertAlmostEqual(decision.delay_ns, 0.3, delta=0.005)

    def test_reversal_after_the_window_is_not_seen(self):
        waves = reversal("sense_dl", 1.2, 2.3)
        self.assertEqual(offset.decide(waves, VDD, window_ns=1.0).sign, 1)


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

    def test_input_just_inside_the_tolerance_passes(self):
        offset.check_strict(self.waves(19.6, True), VDD, 20.0, 1)
        offset.check_strict(self.waves(-19.6, False), VDD, -20.0, -1)

    def test_input_just_outside_the_tolerance_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.check_strict(self.waves(19.3, True), VDD, 20.0, 1)
        with self.assertRaises(offset.SimulationError):
            offset.check_strict(self.waves(-20.7, False), VDD, -20.0, -1)

    def kicked(self, before_mv, after_mv):
        # sae is at 10% at 0.96 ns and at 50% at 1.0 ns; the input steps between the two
        waves = self.waves(before_mv, True)
        step = waves["time"] * 1e9 < 0.98
        difference = numpy.where(step, before_mv, after_mv) / 1000
        waves["dl"] = 1.75 + difference / 2
        waves["dlb"] = 1.75 - difference / 2
        return waves

    def test_input_is_taken_at_the_start_of_the_strobe(self):
        offset.check_strict(self.kicked(20.0, 17.0), VDD, 20.0, 1)

    def test_input_arriving_with_the_strobe_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.check_strict(self.kicked(17.0, 20.0), VDD, 20.0, 1)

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


class WaveSimulator(FakeSimulator):
    """A sense amplifier that reads one, parting at part_ns, behind a column switch that opens
    lead_ns before sae (cs0b late_ns after cs0) and holds gain times the bitline split plus shift_mv."""

    def __init__(self, part_ns=1.3, lead_ns=0.1, late_ns=0.0, gain=1.0, shift_mv=0.0):
        super().__init__()
        self.gain, self.shift_mv = gain, shift_mv
        self.drops = {"vdrop_bl": offset.DROP_V, "vdrop_blb": offset.DROP_V}
        waves = amplifier("sense_dl", part_ns=part_ns)
        time = self.time = waves["time"]
        waves["stored"] = ramp(time, part_ns + 0.2, part_ns + 0.3, 0, VDD)
        waves["stored_b"] = VDD - waves["stored"]
        waves["q"] = waves["stored"].copy()
        opened = FIRE_NS - lead_ns - late_ns
        waves["cs0"] = numpy.minimum(ramp(time, 0.25, 0.35, 0, VDD), ramp(time, opened - 0.05, opened + 0.05, VDD, 0))
        opened_b = opened + late_ns
        waves["cs0b"] = VDD - numpy.minimum(ramp(time, 0.25, 0.35, 0, VDD), ramp(time, opened_b - 0.05, opened_b + 0.05, VDD, 0))
        self.waves = {"time": time} | {offset.PROBES[name]: wave for name, wave in waves.items() if name != "time"}

    def command(self, text):
        super().command(text)
        words = text.split()
        if words[0] == "alter" and words[1] in self.drops:
            self.drops[words[1]] = float(words[-1])

    def vector(self, name):
        held = self.gain * (self.drops["vdrop_blb"] - self.drops["vdrop_bl"]) + self.shift_mv / 1000
        if name == "xdut.dl":
            return numpy.full(self.time.size, 1.75 + held / 2)
        if name == "xdut.dlb":
            return numpy.full(self.time.size, 1.75 - held / 2)
        return self.waves[name]


class SwitchLead(unittest.TestCase):
    def waves(self, **options):
        simulator = WaveSimulator(**options)
        return {name: simulator.vector(probe) for name, probe in offset.PROBES.items()} | {"time": simulator.time}

    def test_lead_of_both_edges_together(self):
        self.assertAlmostEqual(offset.switch_lead(self.waves(lead_ns=0.1), VDD), 0.1, delta=0.001)

    def test_later_edge_counts_either_way(self):
        self.assertAlmostEqual(offset.switch_lead(self.waves(lead_ns=0.08, late_ns=0.04), VDD), 0.08, delta=0.001)
        self.assertAlmostEqual(offset.switch_lead(self.waves(lead_ns=0.12, late_ns=-0.04), VDD), 0.08, delta=0.001)

    def test_switch_that_never_opens_fails(self):
        waves = self.waves()
        waves["cs0b"] = numpy.minimum(waves["cs0b"], VDD / 4)
        with self.assertRaises(offset.SimulationError):
            offset.switch_lead(waves, VDD)

    def test_missing_select_fails(self):
        waves = self.waves()
        del waves["cs0"]
        with self.assertRaises(offset.SimulationError):
            offset.switch_lead(waves, VDD)

    def test_select_sources_open_at_the_given_time(self):
        true, complement = offset.select_sources(1.05, VDD)
        self.assertEqual(true, "0n 0 0.2n 0 0.3n 1.8 1.05n 1.8 1.15n 0")
        self.assertEqual(complement, "0n 1.8 0.2n 1.8 0.3n 0 1.05n 0 1.15n 1.8")

    def test_switch_placed_by_the_measured_lead(self):
        # the buffers made the lead 0.13 ns, so the sources move 30 ps later
        simulator = WaveSimulator(lead_ns=0.13)
        offset.Bench(simulator, "deck.sp").place_switch(VDD)
        placed = [text for text in simulator.commands if text.startswith("alter @vselect")]
        opened = offset.FIRE_NS - offset.SWITCH_LEAD_NS + 0.03
        self.assertEqual(placed[0], f"alter @vselect[pwl] = [ {offset.select_sources(opened, VDD)[0]} ]")
        self.assertEqual(placed[1], f"alter @vselect_b[pwl] = [ {offset.select_sources(opened, VDD)[1]} ]")

    def test_trial_with_the_wrong_lead_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.Bench(WaveSimulator(lead_ns=0.11), "deck.sp").decide_at(0.0, False, VDD)
        offset.Bench(WaveSimulator(lead_ns=0.104), "deck.sp").decide_at(0.0, False, VDD)


class Hold(unittest.TestCase):
    def test_fit_sets_the_held_input(self):
        simulator = WaveSimulator(gain=1.02, shift_mv=0.3)
        bench = offset.Bench(simulator, "deck.sp")
        bench.fit_hold(VDD)
        self.assertAlmostEqual(bench.gain, 1.02, places=6)
        self.assertAlmostEqual(bench.shift, 0.3, places=6)
        self.assertEqual(bench.decide_at(20.0, True, VDD), 1)
        self.assertAlmostEqual(bench.trials[-1][2], 20.0, places=6)
        self.assertAlmostEqual(simulator.drops["vdrop_blb"] - simulator.drops["vdrop_bl"], (0.020 - 0.0003) / 1.02, places=9)

    def test_unfitted_hold_fails_the_strict_check(self):
        with self.assertRaises(offset.SimulationError):
            offset.Bench(WaveSimulator(gain=1.02, shift_mv=0.3), "deck.sp").decide_at(20.0, True, VDD)

    def test_split_lost_in_the_switch_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.Bench(WaveSimulator(gain=0.85), "deck.sp").fit_hold(VDD)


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
        # the bitlines sit 50 mV below VDD on average, dl above dlb by the trim
        self.assertAlmostEqual(values["vdrop_bl"], 0.048, places=9)
        self.assertAlmostEqual(values["vdrop_blb"], 0.052, places=9)

    def test_decision_within_the_window_counts(self):
        simulator = WaveSimulator(part_ns=1.75)
        self.assertEqual(offset.Bench(simulator, "deck.sp").decide_at(20.0, True, VDD), 1)

    def test_decision_after_the_window_is_none(self):
        # 1.15 ns after the strobe, outside the 1 ns window
        simulator = WaveSimulator(part_ns=2.05)
        self.assertIsNone(offset.Bench(simulator, "deck.sp").decide_at(20.0, True, VDD))
        self.assertEqual(offset.Bench(simulator, "deck.sp").decide_at(20.0, False, VDD), 1)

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


SCHEMATIC = """\
.subckt hacsa_sense_amp dl dlb sae q vdd vss
xlatch_n_dl1 sense_dl sense_dlb x_dl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xlatch_n_dlb1 sense_dlb sense_dl x_dlb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xset_p stored set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xreset_p stored_b reset_b vdd vdd
+ sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends hacsa_sense_amp
.subckt hacsa_periph dl dlb sae q vdd vss
xsense dl dlb sae q vdd vss hacsa_sense_amp
.ends hacsa_periph
"""

EXTRACTED = """\
* hacsa_periph, extracted by Magic
.subckt hacsa_periph dl dlb sae q vdd vss
X15 xsense_sense_dlb xsense_sense_dl xsense_x_dlb vss sky130_fd_pr__nfet_01v8_lvt ad=0.84 w=6 l=0.15
X16 xsense_set_mid xsense_stored_b xsense_stored vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 xsense_sense_dl vss 1e-15
.ends
"""


class ProbeNames(unittest.TestCase):
    def test_schematic_keeps_the_hierarchy(self):
        self.assertEqual(offset.probes_for(SCHEMATIC), offset.PROBES)

    def test_extracted_block_is_flat(self):
        probes = offset.probes_for(EXTRACTED)
        self.assertEqual(probes["sense_dl"], "xdut.xsense_sense_dl")
        self.assertEqual(probes["stored_b"], "xdut.xsense_stored_b")
        self.assertEqual(probes["dl"], "xdut.dl")
        self.assertEqual(probes["sae"], "sae")

    def test_netlist_with_neither_form_fails(self):
        with self.assertRaises(offset.SimulationError):
            offset.probes_for(EXTRACTED.replace("xsense_stored_b", "xsense_stored_bar"))
        with self.assertRaises(offset.SimulationError):
            offset.probes_for(SCHEMATIC.replace("xsense dl", "xamp dl"))
        with self.assertRaises(offset.SimulationError):
            offset.probes_for(SCHEMATIC.replace(".subckt hacsa_periph", ".subckt hacsa_block"))

    def test_deck_sets_the_latch_by_the_chosen_names(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            text = offset.write_deck(folder, "header.spice", "cells.spice", VDD, offset.probes_for(EXTRACTED)).read_text()
        self.assertIn(".ic v(xdut.xsense_stored)=0 v(xdut.xsense_stored_b)=", text)
        self.assertIn("v(xdut.xsense_sense_dlb)", text)
        self.assertNotIn("xsense.", text)


if __name__ == "__main__":
    unittest.main()
