# Run folders and logs of the tester jobs

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import cli
import settle
import wrdata

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = Path("build/tester")
CORNERS = ("tt", "ss_cold", "ff_hot")
RATES = (0, 25, 50, 100)
BAND_MV = 0.04

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
# Progress lines of the measurement scripts that the tester's post steps run
PROGRESS = re.compile(r"^(line|settle|averaging|loop): ")
EXIT = re.compile(r"^exit (-?\d+) after ([0-9.]+) min$")
COMMIT = re.compile(r"^commit (\S.*)$")
FOLDER = re.compile(r"^(?P<corner>" + "|".join(CORNERS) + r")"
                    r"(?P<changes>(?:_(?!sample_)[a-z][a-z0-9]*_[-+0-9.e]+)*)"
                    r"(?:_sample_(?P<sample>\d+))?$")
CHANGE = re.compile(r"_([a-z][a-z0-9]*)_([-+0-9.e]+)")


class RunError(Exception):
    pass


def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None


def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise RunError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise RunError(f"{path} cannot be read ({exc})") from None


def figure_lines(text, where, strict, voided=False):
    # ngspice logs hold free text around the echoed figures, so only a post step's log must
    # consist of figure and progress lines alone. In a run that ngspice voided, an echo after
    # the error prints a name without its value, which is left out here.
    figures = {}
    for number, row in enumerate(text.splitlines(), 1):
        match = FIGURE.match(row)
        if match:
            name = match.group(1)
            if voided and not match.group(2).strip():
                continue
            value = parse_number(match.group(2).strip(), f"{where} line {number}")
            if name in figures and figures[name] != value:
                raise RunError(f"{where} line {number}: {name} is printed twice, as {figures[name]:g} and {value:g}")
            figures[name] = value
        elif strict and row.startswith("error: "):
            raise RunError(f"{where} line {number}: {row}")
        elif strict and row.strip() and not PROGRESS.match(row):
            raise RunError(f"{where} line {number} is neither a figure nor a progress line: {row!r}")
    return figures


@dataclass
class Log:
    job: str
    commit: str
    status: int
    minutes: float
    text: str


@dataclass
class Run:
    folder: Path
    corner: str
    changes: dict
    sample: int | None
    figures: dict
    tables: dict = field(default_factory=dict, repr=False)

    def __str__(self):
        return str(self.folder)

    def require(self, *names):
        missing = [name for name in names if name not in self.figures or not math.isfinite(self.figures[name])]
        if missing:
            raise RunError(f"{self.folder} has no value for {', '.join(missing)}")
        values = [self.figures[name] for name in names]
        return values[0] if len(values) == 1 else values

    def table(self, name):
        # Keep each record once read, because a long record takes seconds to parse
        if name not in self.tables:
            try:
                self.tables[name] = wrdata.read(self.folder / name)
            except wrdata.WrdataError as exc:
                raise RunError(str(exc)) from None
        return self.tables[name]

    def window_mean(self, name, vector, begin, end, scale=1.0):
        table = self.table(name)
        try:
            return scale * settle.window_mean(table.scale, table.real(vector), begin, end)
        except (wrdata.WrdataError, cli.MeasureError) as exc:
            raise RunError(f"{self.folder / name}: {exc}") from None


def parse_folder(path):
    match = FOLDER.match(path.name)
    if match is None:
        raise RunError(f"{path} is not a run folder of a known corner")
    changes = {name: parse_number(value, str(path)) for name, value in CHANGE.findall(match.group("changes"))}
    sample = int(match.group("sample")) if match.group("sample") else None
    return match.group("corner"), changes, sample


class Scratch:
    def __init__(self, root=None):
        self.root = Path(root) if root is not None else ROOT / SCRATCH

    def log(self, job):
        path = self.root / f"{job}.log"
        text = read_text(path)
        endings = [EXIT.match(row) for row in text.splitlines()]
        endings = [ending for ending in endings if ending]
        if not endings:
            raise RunError(f"{path} has no exit line, so the job {job} is still running or was stopped")
        commit = COMMIT.match(text.splitlines()[0])
        if commit is None:
            raise RunError(f"{path} does not begin with the commit that the job ran at")
        return Log(job, commit.group(1), int(endings[-1].group(1)), float(endings[-1].group(2)), text)

    def finished(self, job):
        log = self.log(job)
        if log.status != 0:
            raise RunError(f"the job {job} exited {log.status}; see {self.root / (job + '.log')}")
        return log

    def runs(self, job, bench, voided=False):
        folder = self.root / job / "spec" / bench
        if not folder.is_dir():
            raise RunError(f"{folder} is missing, so the job {job} ran no {bench}")
        found = []
        for path in sorted(item for item in folder.iterdir() if item.is_dir()):
            corner, changes, sample = parse_folder(path)
            figures = figure_lines(read_text(path / "run.log"), str(path / "run.log"), strict=False, voided=voided)
            if (path / "post.log").exists():
                figures |= figure_lines(read_text(path / "post.log"), str(path / "post.log"), strict=True)
            found.append(Run(path, corner, changes, sample, figures))
        if not found:
            raise RunError(f"{folder} holds no run")
        return found

    def run(self, job, bench, corner, sample=None, voided=False, **changes):
        matches = [run for run in self.runs(job, bench, voided)
                   if run.corner == corner and run.sample == sample and run.changes == changes]
        if not matches:
            wanted = " ".join([corner, *(f"{name}={value:g}" for name, value in changes.items())])
            raise RunError(f"the job {job} left no {bench} run at {wanted}")
        return matches[0]

    def samples(self, job, bench, seeds):
        found = {run.sample: run for run in self.runs(job, bench) if run.sample is not None}
        if sorted(found) != sorted(seeds):
            raise RunError(f"the job {job} left {bench} samples {sorted(found)}, not {sorted(seeds)}")
        return [found[seed] for seed in sorted(seeds)]
