# ----------------------------------------------------------------------------
# test_spice_parse.py : ngspice figure blocks and error lines
# ----------------------------------------------------------------------------

import pytest

from arc_ledger.spice import SpiceError, check, need, parse, run

SOURCE = "deck.log"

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

# Measure without a crossing, as ngspice 45 prints it
FAILED_MEASURE = """\
Error: measure  tcross  when(WHEN) : out of interval
 meas tran tcross when v(a)=2 rise=1 failed!
Warning from checkvalid: vector tcross is not available or has zero length.
@figures one
tok = 1.500000e-09
@end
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
@pytest.mark.parametrize("tolerant", [False, True])
def test_error_line(line, tolerant):
    text = GOOD.replace("Note: No compatibility", line + "\nNote: No compatibility")
    assert failure(text, measures_may_fail=tolerant).startswith(f"deck.log:8: ngspice reports: {line.strip()}")


def test_failed_measure():
    assert failure(FAILED_MEASURE).startswith("deck.log:1: ngspice reports: Error: measure  tcross")

    blocks = parse(FAILED_MEASURE, SOURCE, measures_may_fail=True)
    assert blocks == {"one": {"tok": 1.5e-9}}
    with pytest.raises(SpiceError, match="deck.log: ngspice gave no figure tcross in block one"):
        need(blocks, "one", "tcross", SOURCE)


def test_need_missing_block():
    with pytest.raises(SpiceError, match="deck.log: ngspice gave no figure tok in block two"):
        need(parse(FAILED_MEASURE, SOURCE, measures_may_fail=True), "two", "tok", SOURCE)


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
    check("Warning from checkvalid: vector d_p0 is not available or has zero length.\n", "deck.err.log",
          measures_may_fail=True)


def test_run_keeps_streams_apart(tmp_path):
    deck = "\n".join(["* split figure", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "echo @figures one", "print i(v1)", "echo @end", "quit", ".endc", ".end", ""])
    blocks = run(deck, tmp_path, "split")
    assert blocks == {"one": {"i(v1)": pytest.approx(-1e-3)}}
    assert (tmp_path / "split.err.log").read_text() == ""
    assert "@figures one" in (tmp_path / "split.log").read_text()
