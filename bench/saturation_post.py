#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

MARKER = re.compile(r"^show (\w+)(\[\d+\])?$")
PARAMETER = re.compile(r"^(vds|vdss|ids|gm)\s+(\S+)$")
NEEDED = ("vds", "vdss", "ids", "gm")


class PostError(Exception):
    pass


def read_blocks(path):
    """device parameters from the show blocks of a run log, each block behind its 'show NAME' line"""
    if not path.is_file():
        raise PostError(f"{path}: missing")
    blocks = {}
    device = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            device = marker[1]
            if device in blocks:
                raise PostError(f"{path}:{number}: {device} shown twice")
            blocks[device] = {}
            continue
        if line.startswith("No matching"):
            raise PostError(f"{path}:{number}: {device}: {line}")
        parameter = PARAMETER.match(line)
        if device is None or not parameter:
            continue
        try:
            value = float(parameter[2])
        except ValueError:
            raise PostError(f"{path}:{number}: {device} {parameter[1]} = {parameter[2]!r}") from None
        if not math.isfinite(value):
            raise PostError(f"{path}:{number}: {device} {parameter[1]} is not finite")
        blocks[device][parameter[1]] = value
    if not blocks:
        raise PostError(f"{path}: no show blocks")
    for device, parameters in blocks.items():
        missing = [name for name in NEEDED if name not in parameters]
        if missing:
            raise PostError(f"{path}: {device} has no {', '.join(missing)}")
    return blocks


def figures(blocks, no_margin):
    """VDSAT and VDS - VDSAT in mV, with the gm/ID of M1 and the off-state currents"""
    result = {}
    for device, parameters in blocks.items():
        result[f"vdsat_{device}_mv"] = parameters["vdss"] * 1e3
        if device in no_margin:
            result[f"vds_{device}_mv"] = parameters["vds"] * 1e3
        else:
            result[f"margin_{device}_mv"] = (parameters["vds"] - parameters["vdss"]) * 1e3
    for figure, device, value in (("m1_gm_id", "m1p", lambda p: p["gm"] / p["ids"]),
                                  ("clamp_na", "mcl", lambda p: abs(p["ids"]) * 1e9),
                                  ("startup_na", "msu", lambda p: abs(p["ids"]) * 1e9),
                                  ("shift_ua", "ms", lambda p: abs(p["ids"]) * 1e6)):
        if device not in blocks:
            raise PostError(f"no {device} block for {figure}")
        result[figure] = value(blocks[device])
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-margin", nargs="*", default=[], help="devices out of saturation by design (triode or off)")
    parser.add_argument("--log", type=Path, help="run log (default: run.log in SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        log = arguments.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise PostError("SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        result = figures(read_blocks(log), set(arguments.no_margin))
    except PostError as error:
        print(f"saturation_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
