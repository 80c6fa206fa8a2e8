# ==================================================================================================
# test_offset_search.py: the offset search prints nothing it cannot decide
# ==================================================================================================
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/offset_search.toml"
BENCH  = "sa_offset_undecided"


class UndecidedSearch(unittest.TestCase):

    def test_no_offset_when_the_ends_do_not_decide(self):
        # a missing tool fails the test, never skips it
        self.assertIsNotNone(shutil.which("signoff"), "the sign-off command signoff is not on PATH")

        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0",
                                   "--out", folder], cwd=ROOT, capture_output=True, text=True, timeout=600)
            said = done.stdout + done.stderr
            logs = list(Path(folder).glob(f"spec/{BENCH}/tt/run.log"))
            self.assertEqual(len(logs), 1, f"no run log of {BENCH}:\n{said}")
            log = logs[0].read_text()

        # the search ran to its end
        self.assertIn("search bracket, requested mV:", log)
        self.assertIn("did not decide 0 and 1", log)

        # and printed no figure
        self.assertIsNone(re.search(r"^offset_mv\s*=", log, re.MULTILINE), "an offset was printed")
        self.assertNotIn("offset_mv=", said)


if __name__ == "__main__":
    unittest.main()
