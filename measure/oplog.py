"""Transient fallbacks in ngspice logs"""

import argparse
import os
import sys
from pathlib import Path

# Each deck echoes a marker before each code or step, with no "=" in it, since signoff judges every
# "name = number" line of the log.
MARKER = "kirtrim step:"
STARTED = "transient op started"
FINISHED = "transient op finished"


class OpLogError(ValueError):
    pass


def fallbacks(text):
    """(line number, step) of each transient fallback, with the step of the last marker before it"""
    found, step, pending = [], None, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.lower()
        if line.strip().startswith(MARKER):
            step, pending = line.strip()[len(MARKER):].strip(), False
        elif STARTED in words:
            found.append((number, step))
            pending = True
        elif FINISHED in words:
            # a fallback whose start the log lost; the one after a start is the same point
            if not pending:
                found.append((number, step))
            pending = False
    return found


def steps(text):
    """The markers of a log, in order"""
    return [line.strip()[len(MARKER):].strip() for line in text.splitlines() if line.strip().startswith(MARKER)]


def where():
    """The corner, and the mismatch seed where there is one, of the run"""
    corner = os.environ.get("SIGNOFF_CORNER") or "an unnamed corner"
    seed = os.environ.get("SIGNOFF_SEED")
    return f"{corner}, seed {seed}" if seed else corner


def check(path, bench, expected=None):
    """Fail on a missing or empty log, a transient fallback, or a marker count other than expected"""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise OpLogError(f"{bench} at {where()}: no ngspice log: {error}") from None
    if not text.strip():
        raise OpLogError(f"{bench} at {where()}: the ngspice log {path} is empty")
    found = fallbacks(text)
    if found:
        number, step = found[0]
        named = step or "before any step marker"
        more = f", and {len(found) - 1} more" if len(found) > 1 else ""
        raise OpLogError(f"{bench} at {where()}, {named}: ngspice found the operating point only by its "
                         f"transient fallback ({path}:{number}{more})")
    count = len(steps(text))
    if expected is not None and count != expected:
        raise OpLogError(f"{bench} at {where()}: {path} holds {count} step markers, expected {expected}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on an operating point that ngspice found only "
                                     "by its transient fallback, in $SIGNOFF_DIR/run.log")
    parser.add_argument("bench")
    parser.add_argument("--steps", type=int, help="the number of step markers that the log must hold")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        count = check(path, arguments.bench, arguments.steps)
    except OpLogError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    print(f"oplog: {arguments.bench} at {where()}: no transient fallback in {path}, {count} step markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
