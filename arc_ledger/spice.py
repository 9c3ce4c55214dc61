# ----------------------------------------------------------------------------
# spice.py : ngspice runs in their own folders, figures parsed
# ----------------------------------------------------------------------------

import os
import re
import shutil
import string
import subprocess
from pathlib import Path

from . import kit


DECKS   = Path(__file__).parent / "decks"
BEGIN   = "@figures"
END     = "@end"
FIGURE  = re.compile(r"^([A-Za-z_][\w.#()\[\]]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS  = re.compile(r"^\s*(error|fatal)\b|\berror:|no such vector|simulation interrupted|"
                     r"timestep too small|singular matrix|could not find|unknown (subckt|model)|"
                     r"\bfailed!?\s*$|doAnalyses: iteration limit|checkvalid", re.I)

# A measure that ran and found no crossing, as ngspice 45 reports it: the error on
# stderr, the echo of the measure on stdout, and the print of its missing figure.
# A misnamed vector gives 'no such vector' instead and stays an error.
NO_CROSSING = re.compile(r"^Error: measure\s+(\S+)\s+\w+\((?:TRIG|TARG|WHEN)\)\s*:\s*out of interval$", re.I)
ECHOED      = re.compile(r"^meas \w+ (\S+) .* failed!$", re.I)
UNAVAILABLE = re.compile(r"^Warning from checkvalid: vector (\S+) is not available", re.I)


class SpiceError(RuntimeError):
    pass


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice not found on PATH")
    return found


def template(name, **fields):
    """A deck template of decks/ filled with string.Template; every field must be given."""
    path = DECKS / name
    try:
        return string.Template(path.read_text()).substitute(fields)
    except KeyError as missing:
        raise SpiceError(f"{path}: no value for field {missing}") from None


def node(pin):
    """Deck node of a cell port."""
    return pin.lower()


def models(section):
    return kit.model_lines(section)


def run(deck, folder, stem="deck", measures_may_fail=False):
    """Run one deck in its folder; return {block: {name: value}} from its figure blocks.

    With measures_may_fail, a measure that finds no crossing leaves its figure out of the block
    and the caller decides; every other ngspice error fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # The streams are kept apart because ngspice's model-check warnings on
    # stderr can land in the middle of a printed figure line on stdout.
    result = subprocess.run([ngspice(), "-b", deck_path.name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log_path.write_text(result.stdout)
    error_path = folder / f"{stem}.err.log"
    error_path.write_text(result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path} and {error_path}")
    missed = check(result.stderr, error_path, measures_may_fail)
    return parse(result.stdout, log_path, missed)


def screened(line, where, missed):
    """The stripped line, None for a line about a measure of missed; an ngspice error raises."""
    stripped = line.strip()
    for pattern in (ECHOED, UNAVAILABLE):
        match = pattern.search(stripped)
        if match and match.group(1).lower() in missed:
            return None
    if ERRORS.search(stripped):
        raise SpiceError(f"{where}: ngspice reports: {stripped}")
    return stripped


def check(text, source, measures_may_fail=False):
    """Names of the measures that found no crossing in the error stream; any other error line raises.

    Without measures_may_fail, a measure without a crossing is an error too.
    """
    missed = set()
    for number, line in enumerate(text.splitlines(), 1):
        crossing = NO_CROSSING.match(line.strip())
        if measures_may_fail and crossing:
            missed.add(crossing.group(1).lower())
            continue
        screened(line, f"{source}:{number}", missed)
    return frozenset(missed)


def parse(text, source="ngspice output", missed=frozenset()):
    """Figure blocks opened by '@figures NAME' and closed by '@end'; every line inside must be 'name = value'.

    missed names the measures that found no crossing; their echo lines are passed over.
    """
    blocks, current, name = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = screened(line, f"{source}:{number}", missed)
        if stripped is None:
            continue
        if stripped.startswith(BEGIN):
            if current is not None:
                raise SpiceError(f"{source}:{number}: block {name} is not closed")
            name = stripped[len(BEGIN):].strip()
            if not name or name in blocks:
                raise SpiceError(f"{source}:{number}: block without a name or named twice: {stripped}")
            current = {}
            continue
        if stripped == END:
            if current is None:
                raise SpiceError(f"{source}:{number}: {END} outside a block")
            blocks[name], current = current, None
            continue
        if current is None or not stripped:
            continue
        match = FIGURE.match(stripped)
        if not match:
            raise SpiceError(f"{source}:{number}: unreadable line in block {name}: {stripped}")
        current[match.group(1).lower()] = float(match.group(2))
    if current is not None:
        raise SpiceError(f"{source}: block {name} is not closed; ngspice stopped early")
    return blocks


def need(blocks, block, name, source=""):
    try:
        return blocks[block][name.lower()]
    except KeyError:
        raise SpiceError(f"{source}: ngspice gave no figure {name} in block {block}") from None
