import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import run_decks  # noqa: E402

DECKS = Path(__file__).resolve().parent / "cases/decks"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* one cell\n.subckt cell a b\nr1 a b 1k\n.ends cell\n")
    return path


def test_compose_reads_in_includes_and_links_the_cosimulation(tmp_path, netlist):
    text = run_decks.compose(DECKS / "top.sp", tmp_path, "/h/header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "top deck for the deck runner's tests"
    assert lines[1:3] == [".include /h/header.spice", f".include {netlist}"]
    assert "r1 a 0 1k" in lines
    assert 'sim_args=["./logic.vvp"]' in text
    assert (tmp_path / "logic.vvp").resolve() == (DECKS / "logic.vvp").resolve()
    assert "$ROOT" not in text


def test_compose_leaves_out_a_cell_that_the_netlist_supplies(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt core a b\nr1 a b 1k\n.ends core\n")
    (tmp_path / "other.spice").write_text(".subckt other a b\nr2 a b 2k\n.ends other\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\n.include core.spice\n.include other.spice\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT core a b\nX1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    text = run_decks.compose(deck, tmp_path, "h", netlist)
    assert "r1 a b 1k" not in text
    assert "r2 a b 2k" in text


def test_compose_refuses_a_missing_include(tmp_path, netlist):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\n.include nowhere.inc\n.end\n")
    with pytest.raises(measure.MeasureError, match="no file"):
        run_decks.compose(deck, tmp_path, "h", netlist)


def test_compose_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(measure.MeasureError, match="cells.spice"):
        run_decks.compose(DECKS / "top.sp", tmp_path, "h", tmp_path / "cells.spice")


@pytest.mark.parametrize("body", [b".subckt core a b\n\xff\xfe\x81\n.ends\n", b".subckt core a b\n\x00\x00\n.ends\n"])
def test_compose_refuses_a_netlist_that_is_not_text(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(body)
    with pytest.raises(measure.MeasureError, match="cells.spice"):
        run_decks.compose(DECKS / "top.sp", tmp_path, "h", netlist)


def test_compose_refuses_a_netlist_without_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\nr1 a 0 1k\n")
    with pytest.raises(measure.MeasureError, match="no subcircuit"):
        run_decks.compose(DECKS / "top.sp", tmp_path, "h", netlist)


def test_compose_keeps_an_include_without_subcircuits(tmp_path, netlist):
    (tmp_path / "sources.inc").write_text("* sources\nv1 a 0 dc 1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\n.include sources.inc\n.end\n")
    assert "v1 a 0 dc 1" in run_decks.compose(deck, tmp_path, "h", netlist).splitlines()


def test_compose_refuses_an_unbuilt_cosimulation(tmp_path, netlist):
    deck = tmp_path / "bad.sp"
    deck.write_text('bad deck\n.model m d_cosim sim_args=["/nowhere/logic.vvp"]\n.end\n')
    with pytest.raises(measure.MeasureError, match="not built"):
        run_decks.compose(deck, tmp_path, "h", netlist)


@pytest.mark.parametrize("line", [
    "Error: no such vector as v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "tran simulation(s) aborted",
    "Error on line 12 or its substitute:",
    "x.sp: Unable to open input file.",
])
def test_failures_are_found(line):
    assert run_decks.failures(f"Circuit: x\n{line}\nNote: done\n")


def test_a_clean_log_has_no_failure():
    assert run_decks.failures("Circuit: x\nNo. of Data Rows : 41\nop_vout = 0.6\nerrors = 0\n") == []


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.MeasureError):
        run_decks.main(["testmode", "benches/testmode_frozen.sp"])
