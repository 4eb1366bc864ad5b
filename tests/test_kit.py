"""Known answers of the kit's threshold mismatch law."""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
import kit  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# By hand from the kit's lines, in volts:
#   nfet_01v8 4/0.3: 3.356e-3 / sqrt(1.2) x (0.008*8/0.3 + 0.992) x (0.035*7/4 + 0.965)
#                    x (0.001*56/1.2 + 0.999) = 3.063594e-3 x 1.205333 x 1.02625 x 1.045667
#   nfet_01v8 1/1:   3.356e-3 x 1.056 x 1.21 x 1.055
#   nfet_01v8_lvt 4/0.15: 5.456e-3 / sqrt(0.6)
#   pfet_01v8 2/0.15:     5.856e-3 / sqrt(0.3)
KNOWN = [
    (NFET, 4.0, 0.3, 3.962643e-3),
    (NFET, 1.0, 1.0, 4.524012e-3),
    (LVT, 4.0, 0.15, 7.043666e-3),
    (PFET, 2.0, 0.15, 10.691544e-3),
]
RELATIVE = 1e-5


def kit_root():
    return Path(os.environ["PDK_ROOT"], "sky130A")


def planted_kit(folder, replace):
    """A copy of the kit's two model files with replace applied to them. Every use here is a
    deliberate test bug, which the known answers must catch."""
    source = kit_root() / kit.MODELS
    target = Path(folder, "planted", kit.MODELS)
    target.mkdir(parents=True)
    for name in ("models_global.spice", "models_fet.spice"):
        text = (source / name).read_text()
        changed = replace(name, text)
        (target / name).write_text(changed)
    return Path(folder, "planted")


def close(value, wanted):
    return abs(value - wanted) <= RELATIVE * abs(wanted)


class KnownAnswers(unittest.TestCase):
    def test_each_device(self):
        for device, w, l, wanted in KNOWN:
            with self.subTest(device=device, w=w, l=l):
                self.assertTrue(close(kit.sigma_vth(device, w, l), wanted),
                                f"{kit.sigma_vth(device, w, l):.7e} against {wanted:.7e}")

    def test_mult_and_mismatch_factor(self):
        self.assertTrue(close(kit.sigma_vth(LVT, 4.0, 0.15, mult=4), 7.043666e-3 / 2))
        self.assertTrue(close(kit.sigma_vth(PFET, 2.0, 0.15, mismatch_factor=2.0), 2 * 10.691544e-3))

    def test_parallel_instances(self):
        four = [(NFET, 4.0, 0.3, 1)] * 4
        self.assertTrue(close(kit.parallel_sigma(four), 3.962643e-3 / 2))
        # a 2/0.15 and a 1/0.15 pfet in parallel carry 2/3 and 1/3 of the current
        mixed = [(PFET, 2.0, 0.15, 1), (PFET, 1.0, 0.15, 1)]
        wanted = math.hypot(2 / 3 * 10.691544e-3, 1 / 3 * 5.856e-3 / math.sqrt(0.15))
        self.assertTrue(close(kit.parallel_sigma(mixed), wanted))


class PlantedBugs(unittest.TestCase):
    def test_doubled_coefficient_is_caught(self):
        def double(name, text):
            if name != "models_global.spice":
                return text
            line = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03"
            if line not in text:
                raise AssertionError("the kit's nfet_01v8 coefficient line has changed")
            return text.replace(line, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 6.712e-03")

        with tempfile.TemporaryDirectory() as folder:
            planted = planted_kit(folder, double)
            value = kit.sigma_vth(NFET, 4.0, 0.3, kit=planted)
        self.assertFalse(close(value, 3.962643e-3))
        self.assertAlmostEqual(value / 3.962643e-3, 2.0, places=4)

    def test_dropped_geometry_factor_is_caught(self):
        def flatten(name, text):
            term = "(0.008*8/l+0.992)"
            if name != "models_fet.spice":
                return text
            if term not in text:
                raise AssertionError("the kit's nfet_01v8 length factor has changed")
            return text.replace(term, "(1)", 1)

        with tempfile.TemporaryDirectory() as folder:
            value = kit.sigma_vth(NFET, 4.0, 0.3, kit=planted_kit(folder, flatten))
        self.assertFalse(close(value, 3.962643e-3))


class Failures(unittest.TestCase):
    def test_unknown_device(self):
        for device in ("sky130_fd_pr__pfet_01v8_hvt", "nokit_nfet"):
            with self.subTest(device=device), self.assertRaises(kit.KitError):
                kit.sigma_vth(device, 1.0, 0.15)

    def test_kit_folder_without_the_files(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(kit.KitError):
            kit.sigma_vth(NFET, 1.0, 0.15, kit=Path(folder, "nokit"))

    def test_no_pdk_root(self):
        with mock.patch.dict(os.environ, clear=True), self.assertRaises(kit.KitError):
            kit.sigma_vth(NFET, 1.0, 0.15)

    def test_bad_size(self):
        for w, l in ((0.0, 0.15), (1.0, -0.15), (math.nan, 0.15)):
            with self.subTest(w=w, l=l), self.assertRaises(kit.KitError):
                kit.sigma_vth(NFET, w, l)

    def test_garbled_coefficient(self):
        def garble(name, text):
            return text.replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03", "sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.8x6e-03")

        with tempfile.TemporaryDirectory() as folder, self.assertRaises(kit.KitError):
            kit.sigma_vth(PFET, 2.0, 0.15, kit=planted_kit(folder, garble))

    def test_delvto_without_mismatch(self):
        def remove(name, text):
            if name != "models_fet.spice":
                return text
            term = "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
            if term not in text:
                raise AssertionError("the kit's pfet_01v8 mismatch term has changed")
            return text.replace(term, "")

        with tempfile.TemporaryDirectory() as folder, self.assertRaises(kit.KitError):
            kit.sigma_vth(PFET, 2.0, 0.15, kit=planted_kit(folder, remove))


if __name__ == "__main__":
    unittest.main()
