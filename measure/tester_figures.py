#!/usr/bin/env python3
# Test-mode figures for the tester procedure

import argparse
import sys

import tester_jobs
import tester_report
from tester_runs import RunError


def main():
    parser = argparse.ArgumentParser(description="Run the test-mode jobs and write doc/tester_figures.md.")
    parser.add_argument("action", choices=["run", "report", "all", "plan"])
    parser.add_argument("jobs", nargs="*", help="run only these jobs")
    parser.add_argument("--cores", type=int, default=8)
    arguments = parser.parse_args()

    listed = tester_jobs.jobs()
    known = [job.name for job in listed]
    unknown = sorted(set(arguments.jobs) - set(known))
    if unknown:
        tester_jobs.progress(f"error: no job {', '.join(unknown)}; the jobs are {', '.join(known)}")
        return 1
    selected = [job for job in listed if not arguments.jobs or job.name in arguments.jobs]

    # Print where each job would start and end on the given cores
    if arguments.action == "plan":
        for job, start, end in tester_jobs.plan(selected, arguments.cores):
            print(f"{job.name:24} {start:5.1f} to {end:5.1f} min")
        return 0

    if arguments.action in ("run", "all"):
        tester_jobs.write_configs()
        failures = tester_jobs.run(selected, arguments.cores)
        if failures:
            tester_jobs.progress(f"error: {failures} jobs failed")
            return 1
    if arguments.action in ("report", "all"):
        try:
            output = tester_report.write()
        except RunError as exc:
            tester_jobs.progress(f"error: {exc}")
            return 1
        tester_jobs.progress(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
