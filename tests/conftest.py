# Shared test fixtures

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "measure"
INPUTS = Path(__file__).resolve().parent / "cases"
CASES = ROOT / "build" / "cases"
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


def deck_outputs(deck):
    # A deck's title names the files it writes
    title = deck.read_text().splitlines()[0]
    return [word for word in title.replace(",", " ").split() if word.endswith((".dat", ".raw"))]


def build_cases():
    # Copy the decks, then write the synthetic records they and the tests read
    shutil.rmtree(CASES, ignore_errors=True)
    CASES.mkdir(parents=True)
    decks = sorted(INPUTS.glob("*.sp"))
    for deck in decks:
        shutil.copy(deck, CASES)
    print(f"conftest: make_cases.py into {CASES}", file=sys.stderr)
    subprocess.run([sys.executable, str(INPUTS / "make_cases.py"), str(CASES)], check=True,
                   capture_output=True, text=True, timeout=300, env={**os.environ, **QUIET_THREADS})

    # Run every deck; a missing ngspice fails every test that reads a case
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, so the deck cases cannot be built")
    for deck in decks:
        print(f"conftest: ngspice -b {deck.name}", file=sys.stderr)
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True, text=True,
                                   timeout=300)
        missing = [name for name in deck_outputs(deck) if not (CASES / name).is_file()]
        if completed.returncode != 0 or missing:
            raise RuntimeError(f"ngspice on {deck.name} exited {completed.returncode} without "
                               f"{', '.join(missing) or 'failing'}:\n{completed.stdout}\n{completed.stderr}")


@pytest.fixture(scope="session", autouse=True)
def built_cases():
    build_cases()
    return CASES


@pytest.fixture
def cases(built_cases):
    return built_cases
