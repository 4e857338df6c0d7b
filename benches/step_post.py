#!/usr/bin/env python3
"""Step testbench post script: the offset loop's time constant over the sizing tool's prediction."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
TABLE = ("loop", "aux_tau")
FIGURE = "aux_tau"
FIGURE_LINE = re.compile(rf"^\s*{FIGURE}\s*=(.*)$", re.M)
MICRO = re.compile(r"^(\d+(\.\d+)?)u$")


class PostError(Exception):
    pass


def measured(folder):
    """aux_tau in ms as the deck printed it once into run.log; negative where the loop is inverted."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"cannot read {log}: {error.strerror}") from None
    found = FIGURE_LINE.findall(text)
    if not found:
        raise PostError(f"{log} prints no {FIGURE}")
    if len(found) > 1:
        raise PostError(f"{log} prints {FIGURE} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise PostError(f"{log}: cannot read {FIGURE} ={found[0]}") from None
    if not math.isfinite(value) or value == 0:
        raise PostError(f"{log}: {FIGURE} = {value} is no time constant")
    return value


def predicted(path, corner):
    """The tool's tau for the corner in ms, from a sizes entry such as "1044.2u" (seconds times 1e6)."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path}: not TOML ({error})") from None
    entry = table
    for key in TABLE:
        entry = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(entry, dict):
        raise PostError(f"{path} has no [{'.'.join(TABLE)}] table")
    if corner not in entry:
        raise PostError(f"{path} [{'.'.join(TABLE)}] predicts no tau at the corner {corner}")
    raw = entry[corner]
    match = MICRO.match(raw) if isinstance(raw, str) else None
    if not match or float(match.group(1)) <= 0:
        raise PostError(f"{path} [{'.'.join(TABLE)}] {corner} = {raw!r} is not a time such as \"1044.2u\"")
    return float(match.group(1)) * 1e-3


def run(folder, corner, sizes=SIZES):
    tau = measured(folder)
    prediction = predicted(sizes, corner)
    return [f"aux_tau_predicted = {prediction:.6g}", f"aux_tau_ratio = {tau / prediction:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="step_post.py",
                                     description="The step bench's aux_tau over the tool's prediction at the corner.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default $SIGNOFF_CORNER")
    parser.add_argument("--sizes", default=str(SIZES), help="default design/sizes.toml")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise PostError("SIGNOFF_DIR is not set and --dir is not given")
        if not args.corner:
            raise PostError("SIGNOFF_CORNER is not set and --corner is not given")
        lines = run(args.dir, args.corner, args.sizes)
    except PostError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
