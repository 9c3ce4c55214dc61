# ----------------------------------------------------------------------------
# spice.py : ngspice runs in their own folders, figures parsed
# ----------------------------------------------------------------------------

import contextlib
import os
import re
import shutil
import signal
import string
import subprocess
import threading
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

STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)
KILL_AFTER   = 2.0      # seconds from SIGTERM to SIGKILL of a stopped run


class SpiceError(RuntimeError):
    pass


class Interrupted(BaseException):
    """A signal stopped the runs; like KeyboardInterrupt, no handler of errors takes it."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number
        self.status = 128 + number

    def __str__(self):
        return (f"interrupted by {signal.Signals(self.number).name}: the running tool runs were ended "
                f"and no new one was started")


# ----------------------------------------------------------------------------
# Live runs
# ----------------------------------------------------------------------------

class Children:
    """The tool processes (ngspice, OpenSTA, Yosys) of every thread; once a signal stops them, no new one starts."""

    def __init__(self):
        self.lock     = threading.RLock()
        self.live     = set()
        self.signal   = None
        self.starting = False

    def refuse(self):
        if self.signal is not None:
            raise Interrupted(self.signal)

    def start(self, command, folder, environment):
        main = threading.current_thread() is threading.main_thread()
        with self.lock:
            self.refuse()
            # A signal handled while the main thread starts a child does not raise,
            # so the child is registered before anything unwinds.
            self.starting = main
            try:
                child = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                         stderr=subprocess.PIPE, text=True)
                self.live.add(child)
            finally:
                self.starting = False
        if self.signal is not None:
            self.finish(child)
            self.refuse()
        return child

    def finish(self, child):
        """End the child if it still runs, reap it and drop it from the live set."""
        if child.poll() is None:
            child.kill()
        child.wait()
        with self.lock:
            self.live.discard(child)

    def stop(self, number, frame=None):
        """Signal handler: SIGTERM to every live run, SIGKILL after KILL_AFTER or on a second signal."""
        with self.lock:
            first = self.signal is None
            if first:
                self.signal = number
            running = list(self.live)
        for child in running:
            if first:
                child.terminate()
            else:
                child.kill()
        if first:
            timer = threading.Timer(KILL_AFTER, self.kill)
            timer.daemon = True
            timer.start()
            if not self.starting:
                raise Interrupted(number)

    def kill(self):
        with self.lock:
            running = list(self.live)
        for child in running:
            child.kill()

    def end(self):
        """Kill and reap whatever still runs, and take runs again."""
        with self.lock:
            running = list(self.live)
        for child in running:
            self.finish(child)
        self.signal = None


CHILDREN = Children()


def tracked(command, folder, environment, timeout=None):
    """(exit code, stdout, stderr) of one tool run that a signal ends like an ngspice run.

    A run past the timeout is killed and raises subprocess.TimeoutExpired.
    """
    child = CHILDREN.start(command, folder, environment)
    try:
        stdout, stderr = child.communicate(timeout=timeout)
    finally:
        CHILDREN.finish(child)
    CHILDREN.refuse()
    return child.returncode, stdout, stderr


@contextlib.contextmanager
def stopped_by_signals():
    """SIGINT and SIGTERM end every ngspice run and raise Interrupted in the main thread."""
    previous = {number: signal.signal(number, CHILDREN.stop) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        CHILDREN.end()


# ----------------------------------------------------------------------------
# Decks and figures
# ----------------------------------------------------------------------------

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
    returncode, stdout, stderr = tracked([ngspice(), "-b", deck_path.name], folder, environment)

    log_path.write_text(stdout)
    error_path = folder / f"{stem}.err.log"
    error_path.write_text(stderr)
    if returncode != 0:
        raise SpiceError(f"ngspice exited {returncode} on {deck_path}; see {log_path} and {error_path}")
    missed = check(stderr, error_path, measures_may_fail)
    return parse(stdout, log_path, missed)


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
