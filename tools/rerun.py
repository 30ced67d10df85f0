import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

Rerun = namedtuple("Rerun", "folder seconds status")


class RerunError(Exception):
    pass


def sim_command(config, benches, out, corners, samples=0, at=(), variables=()):
    """the signoff sim call whose runs land in out/spec/BENCH/CORNER; variables are NAME=VALUE entries of the
    configuration's [vars]"""
    out = Path(out)
    root = Path(__file__).resolve().parents[1]
    where = out.relative_to(root) if out.is_absolute() and out.is_relative_to(root) else out
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", "2", "--out", str(where)]
    for setting in at:
        command += ["--at", setting]
    for setting in variables:
        command += ["-D", setting]
    return command


def signoff_sim(config, benches, out, corners, samples=0, at=(), timeout=None, variables=()):
    """run sim_command, with its output in out.log beside the runs"""
    out = Path(out)
    root = Path(__file__).resolve().parents[1]
    command = sim_command(config, benches, out, corners, samples, at, variables)
    log_path = out.parent / f"{out.name}.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise RerunError(f"{' '.join(command)} exited {result.returncode} ({log_path})")
    return command


def edited(deck, edits):
    for pattern, replacement in edits:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count == 0:
            raise RerunError(f"edit {pattern!r} matches nothing in the deck")
    return deck


def rerun(made, bench, work, edits=(), corner="tt"):
    """copy a deck that signoff sim has made, edit it and run ngspice on it in work"""
    made = Path(made).resolve()
    source = made / "spec" / bench / corner
    start_up = made / "spice"
    for path in (source / "run.sp", source / "cells.spice", start_up / ".spiceinit"):
        if not path.is_file():
            raise RerunError(f"{path}: missing (run signoff sim first)")
    deck = edited((source / "run.sp").read_text(), edits)

    # fresh work folder
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copyfile(source / "cells.spice", work / "cells.spice")
    (work / "run.sp").write_text(deck)

    # The deck loads the kit and the model through signoff's start-up file, as in the made run.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up), PDK="ihp-sg13g2")
    start = time.monotonic()
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    return Rerun(work, time.monotonic() - start, result.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/rerun.py")
    parser.add_argument("made", help="run folder of signoff sim, for example build/signoff/sarwi.sim.sp")
    parser.add_argument("bench")
    parser.add_argument("work")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--edit", nargs=2, action="append", default=[], metavar=("PATTERN", "REPLACEMENT"),
                        help="regular-expression substitution on run.sp, by line; it must match")
    parser.add_argument("--may-fail", action="store_true", help="pass on a non-zero exit of ngspice")
    arguments = parser.parse_args(argv)

    try:
        result = rerun(arguments.made, arguments.bench, arguments.work, arguments.edit, arguments.corner)
    except RerunError as error:
        print(f"rerun: {error}", file=sys.stderr)
        return 1
    if result.status != 0 and not arguments.may_fail:
        print(f"rerun: ngspice exited with {result.status} ({result.folder}/run.log)", file=sys.stderr)
        return 1
    print(f"{result.folder} {round(result.seconds * 1000)} ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
