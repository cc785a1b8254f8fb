import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import tune_records  # noqa: E402

PART = {"search_ftrim": 40, "search_qtrim": 38, "search_offset": -2, "search_fc_mhz": 19.8157,
        "same_pair_fc_mhz": 19.8157, "trim_ftrim": 37, "trim_threshold": -2, "fadj": 10, "qadj": 0,
        "ftrim_0": 41, "qtrim_0": 39, "fc_mhz_0": 19.91, "gain_1m_db_0": -0.05,
        "ftrim_85": 33, "qtrim_85": 31, "fc_mhz_85": 21.3, "gain_1m_db_85": 0.02,
        "count_transistors_0": 101, "count_model_0": 102, "count_transistors_85": 104, "count_model_85": 103}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class Record(unittest.TestCase):
    def test_samples_listed(self):
        with tempfile.TemporaryDirectory() as work:
            samples = os.path.join(work, "part_tt", "spec", "tune_part")
            write(os.path.join(samples, "tt_sample_1", "figures.txt"),
                  "".join(f"{name} = {value}\n" for name, value in PART.items()))
            write(os.path.join(samples, "tt_sample_2", "command.log"),
                  "tune.py: the transistors count 89 at 36/34, the model 102\n")
            write(os.path.join(work, "cosim_tt", "spec", "tune_cosim", "tt", "post.log"),
                  "probe 1 ftrim 40 qtrim 37 leg 0\nprobe 2 ftrim 32 qtrim 28 leg 1\n"
                  "ftrim = 37\nqtrim = 35\noffset = -2\ncal_us = 25.8\nprobes = 2\n")
            write(os.path.join(work, "ac_tt", "spec", "tune_ac", "tt_force_f_37.0_force_q_35.0", "run.log"),
                  "fc_mhz = 1.739e+01\ngain_1m_db = -7.0e-02\n")
            write(os.path.join(work, "cosim_tt.time"), "2500.0 2.0 2502.0\n")
            record = os.path.join(work, "tune.txt")
            tune_records.write(work, record, 2)
            with open(record) as handle:
                text = handle.read()
        self.assertIn("| tt | 38/37 | 37/35 (-2) | 17.39 | -0.07 | 25.80 | 2 | 41.7 |", text)
        self.assertIn("Probes at tt from 38/37, in order: 40/37, 32/28 held.", text)
        self.assertIn("| 101, 102 |", text)
        self.assertIn("| 104, 103 |", text)
        self.assertIn("- sample 1 at 85 C: 21.30 MHz", text)
        self.assertIn("- sample 2: tune.py: the transistors count 89 at 36/34, the model 102", text)
        self.assertIn("Not run in this record: tt from 0/0, ss_cold from 38/37, ff_hot from 38/37.", text)

    def test_bench_rows(self):
        with tempfile.TemporaryDirectory() as work:
            write(os.path.join(work, "bench_ss_cold", "spec", "tune", "ss_cold", "figures.txt"),
                  "ftrim = 53\nqtrim = 52\nthreshold = -1\nfc_mhz = 20.43\ngain_1m_db = 0.361\n"
                  "cal_us = 35.64\ncount_transistors = 105\ncount_model = 104\ncpu_total_s = 456\n")
            write(os.path.join(work, "bench_tt", "spec", "tune", "tt", "command.log"),
                  "tune.py: the master at 38/36 does not reach the level within 1.96 us\n")
            rows, notes = tune_records.bench_rows(work)
        self.assertIn("| ss_cold | 53/52 (-1) | 20.43 | 0.36 | 35.64 | 105, 104 | 7.6 |", rows)
        self.assertEqual(notes, ["The tune bench at tt gave no figures: tune.py: the master at 38/36 does not "
                                 "reach the level within 1.96 us"])

    def test_two_runs_of_one_corner(self):
        with tempfile.TemporaryDirectory() as work:
            for name in ("tt_force_f_37.0", "tt_force_f_38.0"):
                os.makedirs(os.path.join(work, "ac_tt", "spec", "tune_ac", name))
            with self.assertRaises(tune_records.RecordError):
                tune_records.run_folder(work, "ac_tt", "tune_ac", "tt")


if __name__ == "__main__":
    unittest.main()
