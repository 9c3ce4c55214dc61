# ----------------------------------------------------------------------------
# test_spice_parse.py : ngspice figure blocks and error lines
# ----------------------------------------------------------------------------

import string
from pathlib import Path

import pytest

from arc_ledger.spice import SpiceError, check, need, parse, run

SOURCE = "deck.log"
CASES  = Path(__file__).parent / "cases" / "spice"

GOOD = """\
Circuit: * leakage deck
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
@figures tt_025C_1v80/coarse
i(v.xs0.vvpwr) = -1.234500e-12
v(xs0.xc.a_68_297#) = 1.799998e+00

@end
Note: No compatibility mode selected!
@figures tt_025C_1v80/fine
TDELAY = 4.5e-11
@end
"""

# Measure without a crossing, as ngspice 45 prints it on its two streams
NO_CROSSING_ERR = """\
Error: measure  tcross  trig(TARG) : out of interval
Warning from checkvalid: vector tcross is not available or has zero length.
"""
NO_CROSSING_OUT = """\
 meas tran tcross trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1 failed!
@figures one
tok = 1.500000e-09
@end
"""

# The same measure on a misnamed node, as ngspice 45 prints it
MISNAMED_ERR = """\
Error: measure  tcross  trig(TARG) : no such vector as 'v(nosuch)'
Warning from checkvalid: vector tcross is not available or has zero length.
"""


def failure(text, **options):
    with pytest.raises(SpiceError) as error:
        parse(text, SOURCE, **options)
    return str(error.value)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def test_good_blocks():
    blocks = parse(GOOD, SOURCE)
    assert blocks == {
        "tt_025C_1v80/coarse": {"i(v.xs0.vvpwr)": -1.2345e-12, "v(xs0.xc.a_68_297#)": 1.799998},
        "tt_025C_1v80/fine":   {"tdelay": 4.5e-11},
    }
    assert need(blocks, "tt_025C_1v80/fine", "TDELAY", SOURCE) == 4.5e-11


@pytest.mark.parametrize("text, words", [
    ("@figures one\ntok = 1.5e-9\ntok = abc\n@end\n",     "deck.log:3: unreadable line in block one: tok = abc"),
    ("@figures one\ntok 1.5e-9\n@end\n",                  "deck.log:2: unreadable line in block one: tok 1.5e-9"),
    ("@figures one\ntok = 1.5e-9\n",                      "deck.log: block one is not closed; ngspice stopped early"),
    ("@figures one\n@figures two\n@end\n@end\n",          "deck.log:2: block one is not closed"),
    ("@figures one\n@end\n@figures one\n@end\n",          "deck.log:3: block without a name or named twice"),
    ("@figures\n@end\n",                                  "deck.log:1: block without a name or named twice"),
    ("@end\n",                                            "deck.log:1: @end outside a block"),
])
def test_bad_block(text, words):
    assert failure(text).startswith(words)


# ----------------------------------------------------------------------------
# ngspice errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"x\"",
    "Error: unknown subckt: xc a x vgnd sky130_fd_sc_hd__nocell",
])
@pytest.mark.parametrize("missed", [frozenset(), frozenset({"tcross"})])
def test_error_line(line, missed):
    text = GOOD.replace("Note: No compatibility", line + "\nNote: No compatibility")
    assert failure(text, missed=missed).startswith(f"deck.log:8: ngspice reports: {line.strip()}")


def test_failed_measure():
    assert failure(NO_CROSSING_OUT).startswith("deck.log:1: ngspice reports: meas tran tcross")
    with pytest.raises(SpiceError, match=r"deck.err.log:1: ngspice reports: Error: measure  tcross"):
        check(NO_CROSSING_ERR, "deck.err.log")

    missed = check(NO_CROSSING_ERR, "deck.err.log", measures_may_fail=True)
    assert missed == {"tcross"}
    blocks = parse(NO_CROSSING_OUT, SOURCE, missed)
    assert blocks == {"one": {"tok": 1.5e-9}}
    with pytest.raises(SpiceError, match="deck.log: ngspice gave no figure tcross in block one"):
        need(blocks, "one", "tcross", SOURCE)


def test_misnamed_vector_in_measure_fails():
    with pytest.raises(SpiceError, match=r"deck.err.log:1: .*no such vector as 'v\(nosuch\)'"):
        check(MISNAMED_ERR, "deck.err.log", measures_may_fail=True)


def test_echo_of_another_measure_fails():
    missed = check(NO_CROSSING_ERR, "deck.err.log", measures_may_fail=True)
    text = NO_CROSSING_OUT.replace("meas tran tcross", "meas tran tother")
    with pytest.raises(SpiceError, match=r"deck.log:1: ngspice reports: meas tran tother"):
        parse(text, SOURCE, missed)
    with pytest.raises(SpiceError, match=r"deck.err.log:1: .*vector tother is not available"):
        check("Warning from checkvalid: vector tother is not available or has zero length.\n", "deck.err.log",
              measures_may_fail=True)


@pytest.mark.parametrize("line", [
    "Error: measure  tcross  find(AT) : out of interval",
    "Error: measure  tcross  max(TRIG) : no such vector as 'v(nosuch)'",
    "Error: no such vector as v(nosuch).",
])
def test_measure_errors_other_than_no_crossing_fail(line):
    with pytest.raises(SpiceError, match="ngspice reports"):
        check(line + "\n", "deck.err.log", measures_may_fail=True)


def test_need_missing_block():
    missed = check(NO_CROSSING_ERR, "deck.err.log", measures_may_fail=True)
    with pytest.raises(SpiceError, match="deck.log: ngspice gave no figure tok in block two"):
        need(parse(NO_CROSSING_OUT, SOURCE, missed), "two", "tok", SOURCE)


# ----------------------------------------------------------------------------
# Real runs of a measure
# ----------------------------------------------------------------------------

# A 1 ns ramp into 1 kOhm and 1 pF (tau 1 ns): the output is tau (e^-1) = 0.368 V behind at 1 ns,
# then closes the gap as e^-(t - 1 ns)/tau. It crosses 0.5 V at 1.2345 ns and stands at 0.9685 V at 4 ns.
DELAY = 1.2345e-9 - 0.5e-9
PEAK  = 1 - (1 - 0.3679) * 0.04979


def measure_deck(target, level):
    return string.Template((CASES / "measure.sp").read_text()).substitute(target=target, level=level)


def test_run_measure_with_crossing(tmp_path):
    blocks = run(measure_deck("out", 0.5), tmp_path, "cross", measures_may_fail=True)
    assert blocks["step"]["delay"] == pytest.approx(DELAY, rel=0.01, abs=0)


def test_run_measure_without_crossing_leaves_figure_out(tmp_path):
    blocks = run(measure_deck("out", 2.0), tmp_path, "short", measures_may_fail=True)
    assert blocks == {"step": {"peak": pytest.approx(PEAK, rel=0.01, abs=0)}}
    assert "out of interval" in (tmp_path / "short.err.log").read_text()
    with pytest.raises(SpiceError, match="out of interval"):
        run(measure_deck("out", 2.0), tmp_path, "strict")


def test_run_measure_on_misnamed_node_fails(tmp_path):
    with pytest.raises(SpiceError) as error:
        run(measure_deck("nosuch", 0.5), tmp_path, "misnamed", measures_may_fail=True)
    assert "misnamed.err.log" in str(error.value)
    assert "Error: measure  delay  trig(TARG) : no such vector as 'v(nosuch)'" in str(error.value)


# ----------------------------------------------------------------------------
# Error stream
# ----------------------------------------------------------------------------

STDERR = """\
Warning: Eta0 = -0.0261666 is negative.
Error: measure limited to tran, dc, sp, or ac analysis
"""


def test_error_stream_fails():
    with pytest.raises(SpiceError, match=r"deck.err.log:2: ngspice reports: Error: measure limited"):
        check(STDERR, "deck.err.log")


def test_error_stream_of_warnings_passes():
    check(STDERR.splitlines()[0] + "\n", "deck.err.log")
    missed = check("Error: measure  d_p0  trig(TARG) : out of interval\n"
                   "Warning from checkvalid: vector d_p0 is not available or has zero length.\n", "deck.err.log",
                   measures_may_fail=True)
    assert missed == {"d_p0"}


def test_run_keeps_streams_apart(tmp_path):
    deck = "\n".join(["* split figure", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "echo @figures one", "print i(v1)", "echo @end", "quit", ".endc", ".end", ""])
    blocks = run(deck, tmp_path, "split")
    assert blocks == {"one": {"i(v1)": pytest.approx(-1e-3, rel=1e-6, abs=0)}}
    assert (tmp_path / "split.err.log").read_text() == ""
    assert "@figures one" in (tmp_path / "split.log").read_text()
