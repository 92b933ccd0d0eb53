# ----------------------------------------------------------------------------
# test_sar_bench.py    Summaries of the trim search benches
# ----------------------------------------------------------------------------

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sar", ROOT / "benches" / "sar.py")
sar = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar)


def read(name, bench):
    return sar.summary((CASES / f"sar_{name}.log").read_text(), sar.BENCHES[bench][2], bench)


class Summaries(unittest.TestCase):

    def test_known_answer(self):
        results = {name: read(name, name) for name in ("model", "logic", "reset")}
        self.assertEqual(results["model"], {"failures": 1, "codes_found": 31})
        self.assertEqual(sar.combine(results), {"failures": 3, "codes_found": 31, "reset_unknowns": 11})

    def test_codes_from_the_model_bench_alone(self):
        results = {name: read(name, name) for name in ("model", "logic", "reset")}
        for model_codes, logic_codes in ((31, 32), (32, 31)):
            with self.subTest(model=model_codes, logic=logic_codes):
                results["model"]["codes_found"] = model_codes
                results["logic"]["codes_found"] = logic_codes
                self.assertEqual(sar.combine(results)["codes_found"], model_codes)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(sar.BenchError, "codes_found"):
            read("model_cut", "model")

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(sar.BenchError, "not a count"):
            read("model_garbled", "model")

    def test_repeated_line_fails(self):
        text = (CASES / "sar_reset.log").read_text() + "failures = 0\n"
        with self.assertRaisesRegex(sar.BenchError, "twice"):
            sar.summary(text, sar.BENCHES["reset"][2], "reset")

    def test_other_bench_log_fails(self):
        with self.assertRaisesRegex(sar.BenchError, "reset_unknowns"):
            read("model", "logic")


if __name__ == "__main__":
    unittest.main()
