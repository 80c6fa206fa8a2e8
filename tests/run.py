#!/usr/bin/env python3
# ==================================================================================================
# run.py: runs the project's own tests
# ==================================================================================================
# Closes with the plain line 'tests: N passed, N failed'; no test found is a failure.
import sys
import unittest
from pathlib import Path

suite = unittest.defaultTestLoader.discover(str(Path(__file__).resolve().parent), pattern="test_*.py")
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
print(f"tests: {result.testsRun - failed} passed, {failed} failed")
sys.exit(1 if failed or not result.wasSuccessful() or result.testsRun == 0 else 0)
