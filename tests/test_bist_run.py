"""Known-answer tests of the self-test runner's parsing."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
import run

CASES = """\
# name   fault     aggressor  victim  value  verdict  address  data  reason
clean    none      -          -       -      pass     -        -     no fault
sa0      stuck_at  -          37.2    0      fail     37       0xfb  read by M2 at 37
coupled  idempotent_up  110.3  40.3   1      fail     40       -     read by M3 at 40
"""

DETAILS = "cycles 5122 reads 2560 writes 2560 violations 0 handshake ok user -"


def bench_output(lines, failures):
    return "\n".join(lines + [f"failures = {failures}", "hacsa_bist_tb.sv:200: $finish called"]) + "\n"


class Cases(unittest.TestCase):
    def test_fields_and_plan(self):
        clean, stuck, coupled = run.parse_cases(CASES)
        self.assertFalse(clean.fail)
        self.assertEqual(stuck.plan_line(), "1 -1 -1 37 2 0 1 37 251")
        self.assertEqual(coupled.plan_line(), "6 110 3 40 3 1 1 40 -1")

    def test_project_cases_parse(self):
        path = os.path.join(HERE, "cases", "bist_memory_faults.txt")
        with open(path) as handle:
            cases = run.parse_cases(handle.read())
        self.assertEqual(sum(not case.fail for case in cases), 1)

    def test_cell_outside_the_array_fails(self):
        with self.assertRaises(run.RunError):
            run.parse_cases("far stuck_at - 128.0 1 fail 128 0x01 no such word\n")

    def test_garbled_case_fails(self):
        for line in ("short stuck_at - 37.2 0 fail 37\n",
                     "bad stuck_at - 37.2 2 fail 37 0xfb value two\n",
                     "bad stuck_at - 37 0 fail 37 0xfb no bit\n",
                     "bad shorted - 37.2 0 fail 37 0xfb unknown fault\n"):
            with self.assertRaises(run.RunError, msg=line):
                run.parse_cases(line)


class Bench(unittest.TestCase):
    def setUp(self):
        self.cases = run.parse_cases(CASES)

    def test_good_summary(self):
        output = bench_output([f"case 0 ok got pass - - {DETAILS}",
                               f"case 1 ok got fail 37 0xfb {DETAILS}",
                               f"case 2 miss got pass - - {DETAILS}"], 1)
        failures, misses = run.parse_bench(output, self.cases)
        self.assertEqual(failures, 1)
        self.assertEqual([name for name, _ in misses], ["coupled"])
        self.assertIn("expected fail 40 -, got pass", misses[0][1])

    def test_undetermined_data_is_not_compared(self):
        output = bench_output([f"case 0 ok got pass - - {DETAILS}",
                               f"case 1 ok got fail 37 0xfb {DETAILS}",
                               f"case 2 ok got fail 40 0x08 {DETAILS}"], 0)
        self.assertEqual(run.parse_bench(output, self.cases), (0, []))

    def test_missing_summary_fails(self):
        output = "\n".join([f"case 0 ok got pass - - {DETAILS}",
                            f"case 1 ok got fail 37 0xfb {DETAILS}",
                            f"case 2 ok got fail 40 0x08 {DETAILS}"])
        with self.assertRaises(run.RunError):
            run.parse_bench(output, self.cases)

    def test_garbled_summary_fails(self):
        lines = [f"case 0 ok got pass - - {DETAILS}", f"case 1 ok got fail 37 0xfb {DETAILS}",
                 f"case 2 ok got fail 40 0x08 {DETAILS}"]
        for summary in ("none", "1.5", ""):
            with self.assertRaises(run.RunError, msg=summary):
                run.parse_bench(bench_output(lines, summary), self.cases)

    def test_garbled_case_line_fails(self):
        output = bench_output([f"case 0 ok got pass - - {DETAILS}",
                               "case 1 ok got fail 37",
                               f"case 2 ok got fail 40 0x08 {DETAILS}"], 0)
        with self.assertRaises(run.RunError):
            run.parse_bench(output, self.cases)

    def test_missing_case_line_fails(self):
        output = bench_output([f"case 0 ok got pass - - {DETAILS}",
                               f"case 1 ok got fail 37 0xfb {DETAILS}"], 0)
        with self.assertRaises(run.RunError):
            run.parse_bench(output, self.cases)

    def test_count_that_disagrees_with_misses_fails(self):
        output = bench_output([f"case 0 ok got pass - - {DETAILS}",
                               f"case 1 miss got fail 36 0xfb {DETAILS}",
                               f"case 2 ok got fail 40 0x08 {DETAILS}"], 0)
        with self.assertRaises(run.RunError):
            run.parse_bench(output, self.cases)

    def test_ok_for_a_wrong_address_fails(self):
        output = bench_output([f"case 0 ok got pass - - {DETAILS}",
                               f"case 1 ok got fail 36 0xfb {DETAILS}",
                               f"case 2 ok got fail 40 0x08 {DETAILS}"], 0)
        with self.assertRaises(run.RunError):
            run.parse_bench(output, self.cases)


class Reset(unittest.TestCase):
    def test_good_summary(self):
        self.assertEqual(run.parse_reset("edges = 40\nunknown_outputs = 12\n", 40), 12)

    def test_missing_summary_fails(self):
        with self.assertRaises(run.RunError):
            run.parse_reset("edges = 40\n", 40)

    def test_garbled_summary_fails(self):
        with self.assertRaises(run.RunError):
            run.parse_reset("edges = 40\nunknown_outputs = x\n", 40)

    def test_short_run_fails(self):
        with self.assertRaises(run.RunError):
            run.parse_reset("edges = 8\nunknown_outputs = 0\n", 40)


if __name__ == "__main__":
    unittest.main()
