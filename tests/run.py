#!/usr/bin/env python3
"""Runs the project's own tests (unittest) and closes with the plain line 'tests: N passed, N failed'."""
import sys
import unittest
from pathlib import Path

suite = unittest.defaultTestLoader.discover(str(Path(__file__).resolve().parent), pattern="test_*.py")
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
print(f"tests: {result.testsRun - failed} passed, {failed} failed")
sys.exit(1 if failed or not result.wasSuccessful() or result.testsRun == 0 else 0)
