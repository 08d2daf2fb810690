"""The measurement tests' synthetic records are written into tests/cases/ when the tests start, by
tests/cases/make_cases.py; they are not kept in the repository."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

import make_cases  # noqa: E402


def pytest_sessionstart(session):
    make_cases.main()
