#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  The project's test modules side by side, each in its own process
# ---------------------------------------------------------------------------
# Each module's output is printed whole, in the order of the module names, and
# the run fails when any module fails, crashes or none is found.
import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def modules(folder):
    return sorted(f"tests.{path.stem}" for path in Path(folder).glob("test_*.py"))


def run(module):
    done = subprocess.run([sys.executable, "-m", "unittest", "-v", module], cwd=ROOT, capture_output=True,
                          text=True)
    return done.returncode, done.stdout + done.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the test modules side by side")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--folder", default=str(ROOT / "tests"))
    args = parser.parse_args(argv)
    names = modules(args.folder)
    if not names:
        print(f"run.py: no test modules in {args.folder}", file=sys.stderr)
        return 1
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(run, names))
    failed = []
    for name, (code, text) in zip(names, results):
        print(f"== {name}\n{text}", end="" if text.endswith("\n") else "\n")
        if code != 0:
            failed.append(name)
    if failed:
        print(f"run.py: {len(failed)} of {len(names)} modules failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"run.py: all {len(names)} modules passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
