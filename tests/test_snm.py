"""The SNM of benches/snm.sp against a brute-force square search on the curves it writes."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCH = os.path.join(HERE, "..", "benches", "snm.sp")
VDD = 1.8

# the kit's typical models, included the way signoff's header does, with mismatch off
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def deck(cell):
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = ["* read SNM of a test cell"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
              ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {os.path.join(models, name)}" for name in MODEL_FILES]
    lines += [".temp 25", f".param vdd={VDD}", f".include {os.path.join(CASES, cell)}"]
    with open(BENCH) as handle:
        body = handle.read().splitlines()[1:]
    return "\n".join(lines + body) + "\n"


def run_bench(cell):
    """ngspice's exit code, its output, and the curves it wrote, if any."""
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "snm.sp"), "w") as handle:
            handle.write(deck(cell))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", "snm.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
        curves = os.path.join(folder, "snm_curves.txt")
        data = read_curves(curves) if os.path.exists(curves) else None
    return done.returncode, done.stdout + done.stderr, data


def read_curves(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = numpy.array([[float(value) for value in line.split()] for line in handle if line.strip()])
    if names[1:] != ["xa", "ya", "xb", "yb"] or rows.ndim != 2 or rows.shape[1] != 5:
        raise ValueError(f"{path}: unexpected columns {names}")
    return {name: rows[:, k] for k, name in enumerate(names) if k}


def largest_square(corner_x, corner_y, fits):
    """Side of the largest square with its lower-left corner at one of the given points that
    fits(x0, y0, side) accepts, by bisection on the side for every corner."""
    low = numpy.zeros(corner_x.size)
    high = numpy.full(corner_x.size, VDD)
    inside = fits(corner_x, corner_y, low)
    for _ in range(50):
        middle = (low + high) / 2
        good = fits(corner_x, corner_y, middle)
        low = numpy.where(good, middle, low)
        high = numpy.where(good, high, middle)
    return float(low[inside].max())


def brute_force_lobes(curves):
    """Both lobes in mV. Curve a is q against forced qb (y = a(x)), curve b is qb against
    forced q (x = b(y)), with x = qb and y = q; both fall monotonically."""
    def a(x):
        return numpy.interp(x, curves["xa"], curves["ya"])

    def b(y):
        return numpy.interp(y, curves["yb"], curves["xb"])

    fine = numpy.linspace(0, VDD, 18001)
    # q high: below a and right of b, lower-left corner on b
    high = largest_square(b(fine), fine, lambda x, y, side: (x >= b(y) - 1e-12) & (y + side <= a(x + side)))
    # q low: above a and left of b, lower-left corner on a
    low = largest_square(fine, a(fine), lambda x, y, side: (y >= a(x) - 1e-12) & (x + side <= b(y + side)))
    return 1e3 * high, 1e3 * low


def printed_snm(output):
    found = re.findall(r"^read_snm_mv\s*=\s*(\S+)$", output, re.M)
    if len(found) != 1:
        raise AssertionError(f"expected one read_snm_mv, found {found}:\n{output[-2000:]}")
    return float(found[0])


class BruteForce(unittest.TestCase):
    def test_ideal_inverters(self):
        # step inverters switching at VDD/2 leave two squares of VDD/2
        sweep = numpy.linspace(0, VDD, 1801)
        step = numpy.where(sweep < VDD / 2, VDD, 0.0)
        curves = {"xa": sweep, "ya": step, "xb": step, "yb": sweep}
        high, low = brute_force_lobes(curves)
        self.assertAlmostEqual(high, 900, delta=1.5)
        self.assertAlmostEqual(low, 900, delta=1.5)

    def test_lobes_follow_the_switching_points(self):
        # a switching at 0.6 V and b at 1.2 V leave squares of 0.6 V (q high) and 1.2 V (q low)
        sweep = numpy.linspace(0, VDD, 1801)
        curves = {"xa": sweep, "ya": numpy.where(sweep < 0.6, VDD, 0.0),
                  "xb": numpy.where(sweep < 1.2, VDD, 0.0), "yb": sweep}
        high, low = brute_force_lobes(curves)
        self.assertAlmostEqual(high, 600, delta=1.5)
        self.assertAlmostEqual(low, 1200, delta=1.5)


class Butterfly(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.ready = shutil.which("ngspice") is not None and "PDK_ROOT" in os.environ
        if not cls.ready:
            return
        cells = ("snm_cell_weak_q.sp", "snm_cell_weak_qb.sp", "snm_cell_no_down_q.sp")
        with ThreadPoolExecutor(max_workers=2) as pool:
            cls.runs = dict(zip(cells, pool.map(run_bench, cells)))

    def setUp(self):
        self.assertTrue(self.ready, "ngspice or PDK_ROOT is missing")

    def compare(self, cell):
        code, output, curves = self.runs[cell]
        self.assertEqual(code, 0, output[-2000:])
        self.assertIsNone(re.search(r"\berror\b", output, re.I), output[-2000:])
        self.assertIsNotNone(curves, "the bench wrote no curves")
        high, low = brute_force_lobes(curves)
        self.assertAlmostEqual(printed_snm(output), min(high, low), delta=1.0)
        return high, low

    def test_weak_pull_down_of_q(self):
        # q low is held by the weak device, so the q-low lobe is the smaller
        high, low = self.compare("snm_cell_weak_q.sp")
        self.assertLess(low, high - 20)

    def test_weak_pull_down_of_qb(self):
        high, low = self.compare("snm_cell_weak_qb.sp")
        self.assertLess(high, low - 20)

    def test_cell_with_one_state_fails(self):
        code, output, _ = self.runs["snm_cell_no_down_q.sp"]
        self.assertNotEqual(code, 0)
        self.assertNotIn("read_snm_mv", output)


if __name__ == "__main__":
    unittest.main()
