# ----------------------------------------------------------------------------
# test_generated.py    Committed schematics equal their generators' output
# ----------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"

GENERATED = {
    "alsib_divider.py": ["alsib_divider.sch"],
    "alsib_tapsel.py": ["alsib_tapsel.sch"],
    "make_symbols.py": ["alsib_pump.sym", "alsib_divider.sym", "alsib_tapsel.sym", "alsib_comp.sym", "alsib_ctrl.sym"],
}


class Generated(unittest.TestCase):

    def test_committed_equals_generated(self):
        for script, outputs in GENERATED.items():
            with tempfile.TemporaryDirectory() as folder:
                subprocess.run([sys.executable, str(XSCHEM / script), folder], check=True, capture_output=True)
                for name in outputs:
                    with self.subTest(file=name):
                        self.assertEqual((Path(folder) / name).read_text(), (XSCHEM / name).read_text(),
                                         f"{name} differs from what {script} writes")


if __name__ == "__main__":
    unittest.main()
