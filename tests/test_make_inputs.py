# ----------------------------------------------------------------------------
# test_make_inputs.py    Bad make arguments stop with a plain message
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments, folder=ROOT):
    return subprocess.run(["make", "-s", "-C", str(folder), *arguments], capture_output=True, text=True)


class Inputs(unittest.TestCase):

    def assert_refused(self, result, words, left_behind):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stdout + result.stderr)
        self.assertFalse(left_behind.exists(), f"{left_behind} was written")

    def test_unknown_corner(self):
        self.assert_refused(make("pump", "CORNER=nokit"), "unknown CORNER 'nokit'",
                            ROOT / "build/signoff/pump.nokit")

    def test_seed_not_a_number(self):
        self.assert_refused(make("trim", "SEED=seven"), "SEED must be a whole number",
                            ROOT / "build/signoff/trim.tt.seven")

    def test_trim_outside_range(self):
        for code in ("32", "-1", "1x"):
            with self.subTest(code=code):
                self.assert_refused(make("pump", f"TRIM={code}"), "TRIM must be a code from 0 to 31",
                                    ROOT / f"build/signoff/pump.tt.{code}")

    def test_missing_schematic(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "project"
            shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
            (copy / "xschem" / "alsib_comp.sch").unlink()
            result = make("build/xschem/alsib_comp.spice", folder=copy)
            self.assert_refused(result, "schematic xschem/alsib_comp.sch is missing",
                                copy / "build/xschem/alsib_comp.spice")


if __name__ == "__main__":
    unittest.main()
