"""Known answers and refused inputs for meas/wave.py."""

import tempfile
import unittest
from pathlib import Path

from meas.wave import MeasureError, crossings, first_crossing, read_table, value_at, vector


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return Path(handle.name)


class ReadTable(unittest.TestCase):
    def test_reads_columns_by_name(self):
        path = write(" time v(a) v(b)\n0 0 1\n1e-9 0.5 0.25\n2e-9 1 0\n")
        table = read_table(path)
        self.assertEqual(vector(table, "V(A)"), [0.0, 0.5, 1.0])
        self.assertEqual(table["time"], [0.0, 1e-9, 2e-9])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_table("/nonexistent/wave.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n0 0\n1e-9 0.x\n2e-9 1\n"))

    def test_short_line_fails(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n0 0\n1e-9\n2e-9 1\n"))

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n0 0\n1e-9 nan\n2e-9 1\n"))

    def test_backwards_time_fails(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n0 0\n2e-9 1\n1e-9 0\n"))

    def test_missing_vector_fails(self):
        table = read_table(write("time v(a)\n0 0\n1 1\n2 0\n"))
        with self.assertRaises(MeasureError):
            vector(table, "v(b)")


class Crossings(unittest.TestCase):
    # a triangle: up from 0 to 1 V over 0..1 ns, down to 0 over 1..2 ns
    times = [0.0, 1e-9, 2e-9]
    values = [0.0, 1.0, 0.0]

    def test_rise_and_fall_are_told_apart(self):
        self.assertAlmostEqual(first_crossing(self.times, self.values, 0.25, "rise"), 0.25e-9)
        self.assertAlmostEqual(first_crossing(self.times, self.values, 0.25, "fall"), 1.75e-9)

    def test_window(self):
        self.assertEqual(crossings(self.times, self.values, 0.5, "rise"), [0.5e-9])
        with self.assertRaises(MeasureError):
            first_crossing(self.times, self.values, 0.5, "rise", after=0.6e-9, before=2e-9)

    def test_absent_level_fails(self):
        with self.assertRaises(MeasureError):
            first_crossing(self.times, self.values, 1.5, "rise")

    def test_bad_edge_fails(self):
        with self.assertRaises(MeasureError):
            crossings(self.times, self.values, 0.5, "up")

    def test_value_at(self):
        self.assertAlmostEqual(value_at(self.times, self.values, 1.5e-9), 0.5)
        with self.assertRaises(MeasureError):
            value_at(self.times, self.values, 3e-9)


if __name__ == "__main__":
    unittest.main()
