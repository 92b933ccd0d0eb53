# ----------------------------------------------------------------------------
# test_trim_mismatch.py    Tests of the trim mismatch bench's own code
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trim_mismatch  # noqa: E402
from model import BenchError, deck_parameters  # noqa: E402


# ----------------------------------------------------------------------------
# Code table
# ----------------------------------------------------------------------------

class CodeTable(unittest.TestCase):

    def test_known_table(self):
        codes = trim_mismatch.read_codes((CASES / "trim_codes_known.txt").read_text())
        self.assertEqual(codes, {1: 17, 2: 12, 8: 31})

    def test_committed_table_reads(self):
        codes = trim_mismatch.read_codes(trim_mismatch.CODE_TABLE.read_text())
        self.assertEqual(sorted(codes), list(range(1, 9)))

    def test_written_table_reads_back(self):
        codes = {3: 0, 1: 16, 2: 31}
        text = trim_mismatch.write_codes(codes, "make trim-mismatch-codes")
        self.assertEqual(trim_mismatch.read_codes(text), codes)
        self.assertIn("make trim-mismatch-codes", text)

    def test_bad_tables_fail(self):
        for name, message in (("trim_codes_garbled.txt", "garbled"), ("trim_codes_repeated.txt", "twice"),
                              ("trim_codes_range.txt", "0 to 31")):
            with self.subTest(name=name), self.assertRaisesRegex(BenchError, message):
                trim_mismatch.read_codes((CASES / name).read_text())
        for text in ("", "seed code\n", "1 17\n"):
            with self.subTest(text=text), self.assertRaises(BenchError):
                trim_mismatch.read_codes(text)

    def test_codes_collected_from_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            for sample, seed, code in ((1, 1, 17), (2, 2, 12)):
                path = Path(folder) / f"tt_sample_{sample}"
                path.mkdir()
                (path / trim_mismatch.RESULT_FILE).write_text(f"seed = {seed}\ncode_found = {code}\n")
            self.assertEqual(trim_mismatch.collect_codes(folder), {1: 17, 2: 12})

            # a second result for seed 2 with another code
            other = Path(folder) / "again"
            other.mkdir()
            (other / trim_mismatch.RESULT_FILE).write_text("seed = 2\ncode_found = 13\n")
            with self.assertRaisesRegex(BenchError, "seed 2"):
                trim_mismatch.collect_codes(folder)

    def test_empty_or_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                trim_mismatch.collect_codes(folder)
            (Path(folder) / trim_mismatch.RESULT_FILE).write_text("seed = 2\ncode_found = x\n")
            with self.assertRaisesRegex(BenchError, "code_found"):
                trim_mismatch.collect_codes(folder)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Decks(unittest.TestCase):

    def test_sense_top_drops_the_pump(self):
        text = trim_mismatch.sense_top(trim_mismatch.MACRO_TOP.read_text())
        cards = [line.split()[0].lower() for line in text.splitlines() if line.strip() and line[0] not in "*"]
        self.assertEqual(cards[0], ".subckt")
        self.assertIn(".subckt alsib_sense ", text)
        self.assertEqual(cards[-1], ".ends")
        self.assertNotIn("xpump", cards)
        for instance in ("xdiv", "xsel", "xcomp", "xctrl"):
            self.assertIn(instance, cards)
        # the sense path keeps the macro's order, which sets the mismatch draws
        self.assertEqual([card for card in cards if card.startswith("x")], ["xdiv", "xsel", "xcomp", "xctrl"])

    def test_sense_top_needs_one_pump(self):
        with self.assertRaises(BenchError):
            trim_mismatch.sense_top(".subckt alsib VDD\nxdiv a b c alsib_divider\n.ends alsib\n")

    def test_tail_deck_holds_the_code_and_window(self):
        text = trim_mismatch.tail_deck(21, "header.spice", "cells.spice", "")
        self.assertIn(".param trim_code = 21\n", text)
        self.assertNotIn("alsib_trim_code.spice", text)
        found = deck_parameters(text, ("t_settle", "t_window", "v_start"))
        self.assertAlmostEqual(found["t_settle"], 0.1e-6, delta=1e-15)
        self.assertAlmostEqual(found["t_window"], 0.8e-6, delta=1e-15)
        self.assertAlmostEqual(found["v_start"], -1.0, delta=1e-12)
        for vector in trim_mismatch.FINGERPRINT.values():
            self.assertIn(vector, text)

    def test_search_deck_starts_from_the_idle_level(self):
        text = trim_mismatch.search_deck(0.807233, "header.spice", "cells.spice", "")
        self.assertIn(".param v_idle  = 0.807233\n", text)
        self.assertIn("alsib_trim_procedure.spice", text)
        self.assertIn(".subckt alsib_sense ", text)
        self.assertNotIn("$ROOT", text)

    def test_deck_without_control_fails(self):
        with self.assertRaises(BenchError):
            trim_mismatch.with_fingerprint("* nothing\n.end\n")

    def test_same_mismatch_both_orders(self):
        search = {"inp_delvto": 1.0e-3, "inn_delvto": -2.0e-3}
        trim_mismatch.same_mismatch(search, dict(search))
        other = {"inp_delvto": 1.0e-3, "inn_delvto": -2.5e-3}
        with self.assertRaises(BenchError):
            trim_mismatch.same_mismatch(search, other)
        with self.assertRaises(BenchError):
            trim_mismatch.same_mismatch(other, search)


class DeckParameters(unittest.TestCase):

    def test_known_values(self):
        text = ".param t_settle  = 0.2u\n.param t_window = 2u\n.param v_start = -1.000\n.param t_enable = 5n\n"
        found = deck_parameters(text, ("t_settle", "t_window", "v_start", "t_enable"))
        for name, value in {"t_settle": 0.2e-6, "t_window": 2e-6, "v_start": -1.0, "t_enable": 5e-9}.items():
            self.assertAlmostEqual(found[name], value, delta=abs(value) * 1e-12)

    def test_missing_or_expression_fails(self):
        with self.assertRaisesRegex(BenchError, "t_window"):
            deck_parameters(".param t_settle = 0.2u\n", ("t_settle", "t_window"))
        with self.assertRaisesRegex(BenchError, "t_stop"):
            deck_parameters(".param t_stop = {t_enable + 5n}\n", ("t_stop",))


if __name__ == "__main__":
    unittest.main()
