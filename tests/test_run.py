# ---------------------------------------------------------------------------
# test_run.py  The side-by-side test runner fails on a failing or missing module
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402


class RunTest(unittest.TestCase):

    def test_finds_the_test_modules_in_order(self):
        names = run.modules(Path(__file__).resolve().parent)
        self.assertIn("tests.test_run", names)
        self.assertEqual(names, sorted(names))

    def test_module_that_does_not_import_fails(self):
        code, text = run.run("tests.test_no_such_module")
        self.assertNotEqual(code, 0)
        self.assertIn("test_no_such_module", text)

    def test_folder_without_modules_fails(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(io.StringIO()) as said:
            self.assertEqual(run.main(["--folder", folder, "--jobs", "1"]), 1)
        self.assertIn("no test modules", said.getvalue())


if __name__ == "__main__":
    unittest.main()
