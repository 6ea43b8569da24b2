"""Known answers and refused inputs for meas/flow_post.py.

tests/cases/flow_route.json leaves 2 violations after the last iteration (the
earlier iterations' counts are larger and must not be taken);
flow_timing_slow.log has setup 0.0976 ns and hold -0.0129 ns (a negative
slack, kept with its sign), flow_timing_fast.log setup 0.3911 ns and hold
0.1515 ns in the other line order. Every value differs from the others, so a
swapped corner, a swapped setup and hold or a lost sign shows.
"""

import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from meas import flow_post
from meas.wave import MeasureError

CASES = Path(__file__).parent / "cases"


def run_folder(root, route="flow_route.json", slow="flow_timing_slow.log", fast="flow_timing_fast.log"):
    """A flow run folder as mk/flow.mk leaves it, from the named cases (None: left out)."""
    root = Path(root)
    logs = root / "logs" / flow_post.RESULTS
    logs.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    for corner, case in (("slow", slow), ("fast", fast)):
        if case:
            shutil.copy(CASES / case, root / f"timing_{corner}.log")
    return root


class KnownAnswers(unittest.TestCase):
    def test_route_violations_after_the_last_iteration(self):
        self.assertEqual(flow_post.route_violations(CASES / "flow_route.json"), 2)

    def test_slacks_by_name_not_by_order(self):
        self.assertEqual(flow_post.slacks(CASES / "flow_timing_slow.log"),
                         {"setup_slack_ns": 0.0976, "hold_slack_ns": -0.0129})
        self.assertEqual(flow_post.slacks(CASES / "flow_timing_fast.log"),
                         {"setup_slack_ns": 0.3911, "hold_slack_ns": 0.1515})

    def test_each_corner_in_its_place(self):
        with tempfile.TemporaryDirectory() as tmp:
            found = flow_post.figures(run_folder(tmp))
        self.assertEqual(found, {
            "route_violations": 2,
            "setup_slack_slow_ns": 0.0976,
            "hold_slack_slow_ns": -0.0129,
            "setup_slack_fast_ns": 0.3911,
            "hold_slack_fast_ns": 0.1515,
        })

    def test_corners_swapped_on_disk_move_the_figures(self):
        with tempfile.TemporaryDirectory() as tmp:
            found = flow_post.figures(run_folder(tmp, slow="flow_timing_fast.log", fast="flow_timing_slow.log"))
        self.assertEqual(found["setup_slack_slow_ns"], 0.3911)
        self.assertEqual(found["hold_slack_fast_ns"], -0.0129)

    def test_printed_lines(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = io.StringIO()
            with redirect_stdout(out):
                code = flow_post.main(["flow_post", str(run_folder(tmp))])
        self.assertEqual(code, 0)
        self.assertEqual(out.getvalue().splitlines(), [
            "route_violations = 2",
            "setup_slack_slow_ns = 0.0976",
            "hold_slack_slow_ns = -0.0129",
            "setup_slack_fast_ns = 0.3911",
            "hold_slack_fast_ns = 0.1515",
        ])


class RefusedInputs(unittest.TestCase):
    def assert_refused(self, function, path):
        with self.assertRaises(MeasureError):
            function(path)

    def test_missing_files(self):
        self.assert_refused(flow_post.route_violations, CASES / "flow_no_such.json")
        self.assert_refused(flow_post.slacks, CASES / "flow_no_such.log")

    def test_route_count_that_is_not_a_count(self):
        self.assert_refused(flow_post.route_violations, CASES / "flow_route_nocount.json")

    def test_route_metrics_that_are_not_json_or_lack_the_key(self):
        with tempfile.TemporaryDirectory() as tmp:
            garbled = Path(tmp) / "garbled.json"
            garbled.write_text('{"detailedroute__route__drc_errors": 0')
            self.assert_refused(flow_post.route_violations, garbled)
            keyless = Path(tmp) / "keyless.json"
            keyless.write_text('{"detailedroute__route__drc_errors__iter:0": 0}')
            self.assert_refused(flow_post.route_violations, keyless)

    def test_garbled_missing_repeated_or_nan_slack(self):
        for case in ("flow_timing_garbled.log", "flow_timing_nohold.log",
                     "flow_timing_twice.log", "flow_timing_nan.log"):
            with self.subTest(case=case):
                self.assert_refused(flow_post.slacks, CASES / case)

    def test_a_missing_corner_fails_the_run_and_prints_nothing(self):
        for left_out in ({"route": None}, {"slow": None}, {"fast": None}):
            with self.subTest(left_out=left_out), tempfile.TemporaryDirectory() as tmp:
                out, err = io.StringIO(), io.StringIO()
                with redirect_stdout(out), redirect_stderr(err):
                    code = flow_post.main(["flow_post", str(run_folder(tmp, **left_out))])
                self.assertEqual(code, 1)
                self.assertEqual(out.getvalue(), "")
                self.assertIn("flow_post:", err.getvalue())

    def test_usage(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(flow_post.main(["flow_post"]), 2)


if __name__ == "__main__":
    unittest.main()
