import contextlib
import glob
import importlib.machinery
import importlib.util
import io
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
GUARD = os.path.join(ROOT, ".ci", "pending_guard")
LIMITS = sorted(glob.glob(os.path.join(ROOT, "signoff", "*.limits.toml")))
PLAN_ROW = "plan:study:variation   not built: the width and thickness variation study\n"


def load_guard():
    loader = importlib.machinery.SourceFileLoader("pending_guard", GUARD)
    spec = importlib.util.spec_from_loader("pending_guard", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


class PendingGuard(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # signoff is asked once; each case then runs the guard in this process
        cls.module = load_guard()
        cls.checks = cls.module.signoff_checks()
        cls.module.signoff_checks = lambda: cls.checks

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w", encoding="utf-8") as file:
            file.write(text)
        return path

    def run_guard(self, arguments):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = self.module.main(arguments)
        return Result(code, stdout.getvalue(), stderr.getvalue())

    def guard(self, pending_text, limits=None):
        pending = self.write("pending", pending_text)
        return self.run_guard([pending] + (LIMITS if limits is None else limits))

    def assert_refused(self, row, words):
        result = self.guard("# open items\n\n" + PLAN_ROW + row + "   unmet: a figure\n")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(f"refused row {row}", result.stderr)
        self.assertIn(words, result.stderr)

    def assert_passed(self, rows):
        result = self.guard("".join(row + "   left out: a reason\n" for row in rows))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{len(rows)} rows", result.stdout)

    def test_locked_limits_found(self):
        self.assertGreaterEqual(len(LIMITS), 5)

    def test_checks_read_from_signoff(self):
        self.assertTrue({"arcs", "liberty", "reference", "spec", "goals", "faults"} <= self.checks)

    # the script as CI runs it, on the project's own list
    def test_project_pending(self):
        result = subprocess.run([sys.executable, GUARD], capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("none names a signoff check", result.stdout)

    def test_script_refuses_with_its_row(self):
        pending = self.write("pending", "haloop:spec:sta_path_error   unmet: 11 %\n")
        result = subprocess.run([sys.executable, GUARD, pending] + LIMITS, capture_output=True, text=True,
                                cwd=ROOT)
        self.assertEqual(result.returncode, 1)
        self.assertIn("refused row haloop:spec:sta_path_error", result.stderr)

    def test_signoff_missing(self):
        pending = self.write("pending", PLAN_ROW)
        environment = dict(os.environ, PATH=self.folder.name)
        result = subprocess.run([sys.executable, GUARD, pending] + LIMITS, capture_output=True, text=True,
                                cwd=ROOT, env=environment)
        self.assertEqual(result.returncode, 1)
        self.assertIn("signoff help checks could not be run", result.stderr)

    # locked [[spec]] rows
    def test_spec_row_by_exact_key(self):
        self.assert_refused("haloop:spec:sta_path_error", "signoff check spec")

    def test_spec_row_without_check(self):
        self.assert_refused("haloop:derate_pushout_gate", "locked [[spec]] row derate_pushout_gate")

    def test_spec_row_behind_star_name(self):
        self.assert_refused("*:derate_classes_judged", "locked [[spec]] row derate_classes_judged")

    def test_spec_row_behind_star_item(self):
        self.assert_refused("haloop-lib:kit_*", "locked [[spec]] row kit_median")

    def test_spec_row_at_a_corner(self):
        self.assert_refused("haloop-corners:figure:kit_median/ss", "locked [[spec]] row kit_median")

    # checks that signoff runs on a configuration
    def test_check_name(self):
        self.assert_refused("haloop-lib:arcs", "signoff check arcs")

    def test_check_with_item(self):
        self.assert_refused("haloop-lib:arcs:BUFx10_ASAP7_75t_R/tt/cell_rise", "signoff check arcs")

    def test_check_behind_star(self):
        self.assert_refused("haloop:*", "signoff check")

    def test_reference_check(self):
        self.assert_refused("haloop-corners:reference:ff", "signoff check reference")

    def test_present_row_at_unknown_corner(self):
        self.assert_refused("haloop-lib:liberty:BUFx10_ASAP7_75t_R/nokit/present", "signoff check liberty")

    def test_present_row_with_star_cell(self):
        self.assert_refused("haloop-lib:liberty:*/lowv/present", "signoff check liberty")

    def test_liberty_row_not_present(self):
        self.assert_refused("haloop-lib:liberty:BUFx10_ASAP7_75t_R/lowv/area", "signoff check liberty")

    # rows that pass
    def test_plan_rows_pass(self):
        self.assert_passed(["plan:liberty:haloop", "plan:spec:sta_path_error", "plan:arcs"])

    def test_left_out_cell_passes(self):
        self.assert_passed(["haloop-lib:liberty:BUFx10_ASAP7_75t_R/lowv/present"])

    def test_left_out_corner_passes(self):
        self.assert_passed(["haloop-lib:liberty:lowv/present"])

    def test_comments_and_blank_lines_only(self):
        result = self.guard("# nothing open\n\n")
        self.assertEqual(result.returncode, 0, result.stderr)

    # garbled or missing input
    def test_row_without_reason(self):
        result = self.guard(PLAN_ROW + "plan:lonely\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn(":2: a row needs a key", result.stderr)

    def test_indented_row(self):
        result = self.guard("  haloop:spec:sta_path_error   unmet\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("a row needs a key", result.stderr)

    def test_key_without_check(self):
        result = self.guard("haloop   unmet: a figure\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not NAME:CHECK", result.stderr)

    def test_key_listed_twice(self):
        result = self.guard(PLAN_ROW + PLAN_ROW)
        self.assertEqual(result.returncode, 1)
        self.assertIn("listed twice", result.stderr)

    def test_missing_pending(self):
        result = self.run_guard([os.path.join(self.folder.name, "absent")] + LIMITS)
        self.assertEqual(result.returncode, 1)
        self.assertIn("No such file", result.stderr)

    def test_missing_limits(self):
        result = self.guard(PLAN_ROW, [os.path.join(self.folder.name, "absent.limits.toml")])
        self.assertEqual(result.returncode, 1)
        self.assertIn("No such file", result.stderr)

    def test_garbled_limits(self):
        limits = self.write("garbled.limits.toml", "[[spec]]\nname = \"kit_median\nmax = 25\n")
        result = self.guard(PLAN_ROW, [limits])
        self.assertEqual(result.returncode, 1)
        self.assertIn("garbled.limits.toml", result.stderr)

    def test_spec_row_without_name(self):
        limits = self.write("nameless.limits.toml", "[[spec]]\nfigure = \"a.b\"\nmax = 1\n")
        result = self.guard(PLAN_ROW, [limits])
        self.assertEqual(result.returncode, 1)
        self.assertIn("without a plain name", result.stderr)


if __name__ == "__main__":
    unittest.main()
