#!/usr/bin/env python3
"""Run pytest and treat an empty collection as a failure."""
import subprocess
import sys

NO_TESTS_COLLECTED = 5

result = subprocess.run([sys.executable, "-m", "pytest", "-q", *sys.argv[1:]])
if result.returncode == NO_TESTS_COLLECTED:
    print("pytest collected no tests, which counts as a failure", file=sys.stderr)
    sys.exit(1)
sys.exit(result.returncode)
