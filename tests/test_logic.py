import os
import unittest
from unittest import mock

from bgr import logic, measure

FINISH = "benches/chopgen_tb.sv:254: $finish called at 211185000 (1ps)"


def log(*lines):
    return "\n".join(lines) + "\n"


class ReadResult(unittest.TestCase):
    def test_known_answer(self):
        text = log("FAIL at 36750.000 ns: BYPASS_N rose after 64 rising edges, not on edge 128", "failures = 3", FINISH)
        self.assertEqual(logic.read_result(text, "failures", 0), 3)

    def test_missing_result_fails(self):
        with self.assertRaises(measure.MeasurementError):
            logic.read_result(log("reset_unknown = 0", FINISH), "failures", 0)

    def test_garbled_value_fails(self):
        for value in ("3x", "-1", "x", "", "2.5"):
            with self.subTest(value=value), self.assertRaises(measure.MeasurementError):
                logic.read_result(log(f"failures = {value}", FINISH), "failures", 0)

    def test_repeated_result_fails(self):
        with self.assertRaises(measure.MeasurementError):
            logic.read_result(log("failures = 0", "failures = 0", FINISH), "failures", 0)

    def test_unfinished_bench_fails(self):
        with self.assertRaises(measure.MeasurementError):
            logic.read_result(log("failures = 0"), "failures", 0)
        with self.assertRaises(measure.MeasurementError):
            logic.read_result(log("failures = 0", FINISH), "failures", 1)


class Folder(unittest.TestCase):
    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, clear=True), self.assertRaises(measure.MeasurementError):
            logic.folder()


if __name__ == "__main__":
    unittest.main()
