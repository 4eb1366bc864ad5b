"""Grouping, netlist copies and arithmetic of the sense-amplifier model."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "model"))
import sense_amp  # noqa: E402

CASES = HERE / "cases"
FLAT = (CASES / "sense_amp_flat.spice").read_text()
SCHEMATIC = (CASES / "sense_amp_schematic.spice").read_text()
VDD = 1.8


def names(device):
    return sorted(instance.name for instance in device.instances)


class Grouping(unittest.TestCase):
    def test_flat_block(self):
        block, devices = sense_amp.group(FLAT)
        self.assertEqual(block.cell, "hacsa_periph")
        self.assertEqual(block.prefix, "xdut.")
        self.assertEqual(block.nets["tail"], "xsense_tail")
        self.assertEqual(block.nets["dl"], "dl")
        wanted = {
            "input_dl": ["X1", "X2"], "input_dlb": ["X3", "X4"],
            "latch_n_dl": ["X5"], "latch_n_dlb": ["X6"],
            "latch_p_dl": ["X7"], "latch_p_dlb": ["X8"],
            "precharge_sense_dl": ["X9"], "precharge_sense_dlb": ["X10"],
            "precharge_x_dl": ["X11"], "precharge_x_dlb": ["X12"],
        }
        self.assertEqual({name: names(device) for name, device in devices.items()}, wanted)
        self.assertEqual(devices["latch_n_dl"].kind, "sky130_fd_pr__nfet_01v8_lvt")
        self.assertEqual(devices["precharge_x_dlb"].kind, "sky130_fd_pr__pfet_01v8")
        # the instance continued on a second line keeps its sizes
        x4 = devices["input_dlb"].instances[1]
        self.assertEqual((x4.name, x4.w_um, x4.l_um, x4.mult), ("X4", 4.0, 0.3, 1.0))

    def test_schematic(self):
        block, devices = sense_amp.group(SCHEMATIC)
        self.assertEqual(block.cell, "hacsa_sense_amp")
        self.assertEqual(block.prefix, "xdut.xsense.")
        self.assertEqual(names(devices["input_dl"]), ["xin_dl1", "xin_dl2"])
        self.assertEqual(names(devices["latch_p_dlb"]), ["xlatch_p_dlb"])
        self.assertEqual(names(devices["precharge_sense_dl"]), ["xprecharge_sense_dl"])
        # the tail and its precharge are common to both sides
        grouped = {name for device in devices.values() for name in names(device)}
        self.assertNotIn("xtail", grouped)
        self.assertNotIn("xprecharge_tail", grouped)
        self.assertEqual(len(grouped), 12)


class GarbledNetlists(unittest.TestCase):
    def test_instance_with_three_nets(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group((CASES / "sense_amp_three_nets.spice").read_text())

    def test_missing_device(self):
        text = FLAT.replace("X8 xsense_sense_dlb xsense_sense_dl vdd vdd", "X8 xsense_sense_dlb xsense_set vdd vdd")
        with self.assertRaisesRegex(sense_amp.ModelError, "latch_p_dlb"):
            sense_amp.group(text)

    def test_mixed_kinds(self):
        text = FLAT.replace("X2 xsense_tail dl xsense_x_dl vss sky130_fd_pr__nfet_01v8 ",
                            "X2 xsense_tail dl xsense_x_dl vss sky130_fd_pr__nfet_01v8_lvt ")
        with self.assertRaisesRegex(sense_amp.ModelError, "mixes"):
            sense_amp.group(text)

    def test_no_periphery(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group(FLAT.replace("hacsa_periph", "hacsa_other"))

    def test_sense_subcircuit_not_defined(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group(SCHEMATIC.replace("xsense dl dlb sae q vdd vss hacsa_sense_amp",
                                              "xsense dl dlb sae q vdd vss hacsa_sense_other"))

    def test_sense_subcircuit_used_twice(self):
        text = SCHEMATIC.replace("xsense dl dlb sae q vdd vss hacsa_sense_amp",
                                 "xsense dl dlb sae q vdd vss hacsa_sense_amp\nxsense2 dl dlb sae q2 vdd vss hacsa_sense_amp")
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group(text)

    def test_unfinished_subcircuit(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group(FLAT.replace(".ends hacsa_periph", ""))

    def test_size_not_a_number(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group(FLAT.replace("w=2 l=0.15", "w=2u0 l=0.15", 1))

    def test_multiplier(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.group(FLAT.replace("w=2 l=0.15", "w=2 l=0.15 m=2", 1))


class Copies(unittest.TestCase):
    def test_shifted_flat(self):
        block, devices = sense_amp.group(FLAT)
        text = sense_amp.shifted_netlist(FLAT, block, devices, VDD)
        cells = sense_amp.subcircuits(text)
        elements = {words[0]: words for _, _, words in cells["hacsa_periph"]["elements"]}
        for device in devices.values():
            for instance in device.instances:
                self.assertEqual(elements[instance.name][2], f"shift_{device.name}")
                # drain, source, body, model and sizes unchanged
                self.assertEqual(elements[instance.name][3:], instance.words[3:])
                self.assertEqual(elements[instance.name][1], instance.words[1])
        self.assertEqual(elements["vshift_input_dl"], ["vshift_input_dl", "dl", "shift_input_dl", "dc", "0"])
        self.assertEqual(elements["vshift_latch_p_dlb"][1:3], ["xsense_sense_dl", "shift_latch_p_dlb"])
        self.assertEqual(elements["vshift_precharge_x_dl"][1:3], ["sae", "shift_precharge_x_dl"])
        # the tail, the dummies and the inverter keep their gates
        self.assertEqual(elements["X13"][2], "sae")
        self.assertEqual(elements["X15"][2], "xsense_tail")
        self.assertEqual(elements["X16"][2], "xsense_sense_dl")
        self.assertEqual(sum(name.startswith("vshift_") for name in elements), 10)
        last = text.strip().splitlines()[-1]
        self.assertTrue(last.startswith(".nodeset v(xdut.xsense_tail)=1.8"), last)

    def test_shifted_schematic(self):
        block, devices = sense_amp.group(SCHEMATIC)
        text = sense_amp.shifted_netlist(SCHEMATIC, block, devices, VDD)
        cells = sense_amp.subcircuits(text)
        sense = {words[0]: words for _, _, words in cells["hacsa_sense_amp"]["elements"]}
        self.assertEqual(sense["xin_dlb2"][:5], ["xin_dlb2", "x_dlb", "shift_input_dlb", "tail", "vss"])
        self.assertEqual(sense["vshift_input_dlb"][1:3], ["dlb", "shift_input_dlb"])
        self.assertEqual(sense["xtail"][2], "sae")
        self.assertFalse(any(words[0].startswith("vshift") for _, _, words in cells["hacsa_periph"]["elements"]))
        self.assertIn(".nodeset v(xdut.xsense.tail)=1.8", text)

    def test_existing_net_fails(self):
        text = FLAT.replace("Cw1 dl xsense_tail", "Cw1 shift_input_dl xsense_tail")
        block, devices = sense_amp.group(text)
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.shifted_netlist(text, block, devices, VDD)

    def test_bias_netlist(self):
        block, _ = sense_amp.group(FLAT)
        bias = {"tail": 0.3, "x_dl": 1.0, "x_dlb": 1.0, "sense_dl": 1.6, "sense_dlb": 1.6}
        text = sense_amp.bias_netlist(FLAT, block, 1.75, bias)
        elements = {words[0]: words for _, _, words in sense_amp.subcircuits(text)["hacsa_periph"]["elements"]}
        self.assertEqual(elements["vinput_dl"], ["vinput_dl", "dl", "common_input", "dc", "0", "ac", "1"])
        self.assertEqual(elements["vcommon"][-1], "1.75")
        self.assertEqual(elements["ghold_tail"], ["ghold_tail", "0", "xsense_tail", "target_tail", "xsense_tail", "1000"])
        self.assertEqual(elements["vtarget_sense_dlb"][-1], "1.6")
        self.assertEqual(elements["ifeed_x_dl"][1:3], ["0", "xsense_x_dl"])


def device(sensitivity, sigma_mv):
    return sense_amp.Device("any", "sky130_fd_pr__nfet_01v8", [], sigma_mv, sensitivity)


class Arithmetic(unittest.TestCase):
    def test_offset_sigma(self):
        devices = {"a": device(1.0, 2.0), "b": device(-1.0, 2.0), "c": device(0.5, 3.5), "d": device(-0.5, 3.5),
                   "e": device(0.02, 15.0)}
        # 4 + 4 + 3.0625 + 3.0625 + 0.09
        self.assertAlmostEqual(sense_amp.offset_sigma(devices), math.sqrt(14.215), places=9)

    def test_offset_sigma_without_a_sensitivity(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.offset_sigma({"a": device(1.0, 2.0), "b": device(math.nan, 2.0)})
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.offset_sigma({})

    def pair(self, true, complement):
        return {"input_dl": device(true, 2.0), "input_dlb": device(complement, 2.0)}

    def test_unity(self):
        sense_amp.check_unity(self.pair(1.0, -1.0))
        sense_amp.check_unity(self.pair(0.95, -0.93))

    def test_unity_catches_a_factor_of_two(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.check_unity(self.pair(0.5, -0.5))
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.check_unity(self.pair(1.0, -2.0))

    def test_unity_catches_a_swapped_sign(self):
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.check_unity(self.pair(-0.96, 0.96))

    def test_header_parameters(self):
        text = (CASES / "sense_header_nominal.spice").read_text()
        self.assertEqual(sense_amp.header_parameter(text, "MC_MM_SWITCH"), 0.0)
        self.assertEqual(sense_amp.header_parameter(text, "mismatch_factor"), 1.0)
        self.assertIsNone(sense_amp.header_parameter(text, "nothing"))
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.header_parameter(".param mismatch_factor=one", "mismatch_factor")


def trajectory(points=2001, part=0.0):
    """sae rises from 1.0 to 1.1 ns, the outputs leave VDD at 1.2 ns and reach VDD/2 at 1.4 ns,
    0.2 mV x part apart, and the x nodes and the tail fall along with them."""
    time = numpy.linspace(0, 2e-9, points)
    ns = time * 1e9
    sae = numpy.clip((ns - 1.0) / 0.1, 0, 1) * VDD
    common = VDD - numpy.clip((ns - 1.2) / 0.2, 0, 1) * VDD / 2
    x = VDD - numpy.clip((ns - 1.1) / 0.2, 0, 1) * 1.2
    waves = {"time": time, "sae": sae, "sense_dl": common + 1e-4 * part, "sense_dlb": common - 1e-4 * part,
             "x_dl": x + 1e-3 * part, "x_dlb": x - 1e-3 * part, "tail": x / 2,
             "dl": numpy.full(points, 1.75 + 5e-4), "dlb": numpy.full(points, 1.75 - 5e-4)}
    return waves


class FrozenBias(unittest.TestCase):
    def test_moment(self):
        # 0.9 VDD is a fifth of the way down to VDD/2
        moment = sense_amp.noise_moment(trajectory(), VDD)
        self.assertAlmostEqual(moment * 1e9, 1.24, places=6)

    def test_balanced_values(self):
        waves = trajectory(part=1.0)
        bias = sense_amp.frozen_bias(waves, 1.24e-9)
        self.assertAlmostEqual(bias["sense_dl"], 0.9 * VDD, places=9)
        self.assertEqual(bias["sense_dl"], bias["sense_dlb"])
        self.assertAlmostEqual(bias["x_dl"], VDD - 0.7 * 1.2, places=9)
        self.assertEqual(bias["x_dl"], bias["x_dlb"])
        self.assertAlmostEqual(bias["tail"], (VDD - 0.7 * 1.2) / 2, places=9)
        self.assertAlmostEqual(bias["sae"], VDD, places=9)
        self.assertAlmostEqual(sense_amp.held_common(waves, VDD), 1.75, places=9)

    def test_outputs_that_never_fall(self):
        waves = trajectory()
        waves["sense_dl"] = waves["sense_dlb"] = numpy.full(waves["time"].size, VDD)
        with self.assertRaises(sense_amp.ModelError):
            sense_amp.noise_moment(waves, VDD)

    def test_missing_waveform(self):
        waves = trajectory()
        del waves["x_dlb"]
        with self.assertRaises(sense_amp.offset.SimulationError):
            sense_amp.frozen_bias(waves, 1.24e-9)


class Refusals(unittest.TestCase):
    def test_mismatch_header(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(sense_amp.ModelError, "MC_MM_SWITCH"):
            sense_amp.parameters(CASES / "sense_header_mismatch_on.spice", CASES / "sense_amp_flat.spice", VDD,
                                 Path(folder, "sense"))

    def test_header_without_mismatch_factor(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder, "header.spice")
            header.write_text(".param MC_MM_SWITCH=0\n.temp 25\n")
            with self.assertRaisesRegex(sense_amp.ModelError, "mismatch_factor"):
                sense_amp.parameters(header, CASES / "sense_amp_flat.spice", VDD, Path(folder, "sense"))


class Entry(unittest.TestCase):
    def run_entry(self, header, netlist):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                               SIGNOFF_VDD="1.8", SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, str(ROOT / "model" / "sense_amp.py")], env=environment,
                                  capture_output=True, text=True, timeout=60)

    def test_mismatch_header_fails(self):
        result = self.run_entry(CASES / "sense_header_mismatch_on.spice", CASES / "sense_amp_flat.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("MC_MM_SWITCH", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_netlist_fails(self):
        result = self.run_entry(CASES / "sense_header_nominal.spice", CASES / "sense_amp_three_nets.spice")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")

    def test_missing_netlist_fails(self):
        result = self.run_entry(CASES / "sense_header_nominal.spice", CASES / "nothing_here.spice")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
