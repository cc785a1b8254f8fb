import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import cpu_table  # noqa: E402

RUN = "/ci/main/build/signoff/alk_gmc_baseband/spec"


def line(pid, start, cpu, folder):
    return f"{pid}\t{start}\t{cpu}\t{folder}\n"


class Totals(unittest.TestCase):
    def test_last_sample_of_each_process(self):
        lines = [
            line(10, 500, 1.0, f"{RUN}/twotone/tt"),
            line(11, 510, 2.0, f"{RUN}/ac/tt/3"),
            line(10, 500, 30.0, f"{RUN}/twotone/tt"),
            line(11, 510, 90.0, f"{RUN}/ac/tt/3"),
            line(12, 520, 60.0, f"{RUN}/twotone/ss_cold"),
        ]
        sums = cpu_table.totals(lines)
        self.assertAlmostEqual(sums[("alk_gmc_baseband", "twotone")], 90.0)
        self.assertAlmostEqual(sums[("alk_gmc_baseband", "ac")], 90.0)

    def test_largest_sample_in_either_order(self):
        rising = [line(10, 500, 5.0, f"{RUN}/ac/tt"), line(10, 500, 50.0, f"{RUN}/ac/tt")]
        falling = list(reversed(rising))
        for lines in (rising, falling):
            self.assertAlmostEqual(cpu_table.totals(lines)[("alk_gmc_baseband", "ac")], 50.0)

    def test_reused_pid_is_another_process(self):
        lines = [line(10, 500, 40.0, f"{RUN}/ac/tt"), line(10, 900, 20.0, f"{RUN}/ac/ff_hot")]
        self.assertAlmostEqual(cpu_table.totals(lines)[("alk_gmc_baseband", "ac")], 60.0)

    def test_faults_and_outside(self):
        lines = [
            line(20, 1, 120.0, "/ci/main/build/signoff/alk_gmc_baseband/faults/ldo_miller_cap/run/spec/ldo_loop/tt"),
            line(21, 2, 30.0, "/var/tmp/signoff-abc123/main"),
            line(22, 3, 6.0, "/ci/main"),
        ]
        sums = cpu_table.totals(lines)
        self.assertAlmostEqual(sums[("alk_gmc_baseband", "fault:ldo_miller_cap")], 120.0)
        self.assertAlmostEqual(sums[("", "builds of the faults' copies")], 30.0)
        self.assertAlmostEqual(sums[("", "outside the runs")], 6.0)

    def test_garbled_lines_fail(self):
        for bad in ("10\t500\t1.0\n", "10\t500\tabc\t/x\n", "ten\t500\t1.0\t/x\n", "10\t500\t-1\t/x\n"):
            with self.assertRaises(cpu_table.TableError):
                cpu_table.totals([bad])


class Table(unittest.TestCase):
    def test_minutes_and_order(self):
        text = cpu_table.table({("a", "ac"): 120.0, ("a", "twotone"): 600.0})
        rows = text.splitlines()
        self.assertEqual(rows[2], "| a | twotone | 10.0 |")
        self.assertEqual(rows[3], "| a | ac | 2.0 |")
        self.assertEqual(rows[4], "| all | | 12.0 |")

    def test_empty_log_fails(self):
        with self.assertRaises(cpu_table.TableError):
            cpu_table.table(cpu_table.totals([]))


if __name__ == "__main__":
    unittest.main()
