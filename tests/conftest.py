# Shared test fixtures

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "measure"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

# One BLAS thread per tool run, because thread start-up dominates these short runs
QUIET_THREADS = {name: "1" for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")}

sys.path.insert(0, str(MEASURE))


@dataclass
class Outcome:
    code: int
    stdout: str
    stderr: str
    figures: dict


def run_tool(tool, *arguments, cwd=ROOT):
    completed = subprocess.run(
        [sys.executable, str(MEASURE / tool), *[str(item) for item in arguments]],
        cwd=cwd, capture_output=True, text=True, timeout=120, env={**os.environ, **QUIET_THREADS},
    )

    # Hold stdout to the contract of name = value lines only
    figures = {}
    for line in completed.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"stray stdout line from {tool}: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return Outcome(completed.returncode, completed.stdout, completed.stderr, figures)


def measured(tool, *arguments):
    outcome = run_tool(tool, *arguments)
    assert outcome.code == 0, outcome.stderr
    return outcome.figures


def refused(tool, *arguments):
    outcome = run_tool(tool, *arguments)
    assert outcome.code == 1, f"{tool} exited {outcome.code}\n{outcome.stderr}"
    assert outcome.stdout == "", f"{tool} printed figures on failure: {outcome.stdout!r}"
    assert outcome.stderr.splitlines()[-1].startswith("error: "), outcome.stderr
    return outcome.stderr.splitlines()[-1]


@pytest.fixture
def cases():
    return CASES
