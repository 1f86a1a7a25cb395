import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl/tb"))
import sequencer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/sequencer"
PHASE_TABLE = {0: (1, 1, 1), 1: (1, 0, 0), 2: (0, 0, 1), 3: (0, 1, 0)}


def case_texts():
    return (CASES / "levels.inc").read_text(), (CASES / "frozen.sp").read_text()


def test_levels_of_a_deck_follow_its_alters_in_any_order():
    assert sequencer.deck_levels(CASES / "frozen.sp") == PHASE_TABLE


def test_levels_of_the_project_decks_are_the_phase_table():
    assert sequencer.deck_levels(sequencer.FROZEN_DECK) == PHASE_TABLE


def test_a_changed_alter_changes_its_phase():
    include, deck = case_texts()
    deck = deck.replace("alter vselo dc=$railvolts", "alter vselo dc=0")
    assert sequencer.frozen_levels(include, deck)[0] == (1, 1, 0)


@pytest.mark.parametrize("old, new", [
    ("let frozen2_vout", "let other_vout"),
    ("let frozen3_vout", "let frozen1_vout"),
    ("alter vselx dc=0\nalter vsely", "alter vselx dc=1.8\nalter vsely"),
    ("alter vsely dc=$railvolts", "alter vsely dc=$novolts"),
    ("op\nlet rail", "let rail"),
    (".control", "* no control section"),
])
def test_a_garbled_deck_fails(old, new):
    include, deck = case_texts()
    assert old in deck
    with pytest.raises(sequencer.SequencerError):
        sequencer.frozen_levels(include, deck.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("vselo so 0 dc {olevel*vdd}\n", ""),
    ("ylevel=0", "ylevel=2"),
    ("{xlevel*vdd}", "{xlevel*vdd/2}"),
    ("{olevel*vdd}", "{zlevel*vdd}"),
])
def test_a_garbled_include_fails(old, new):
    include, deck = case_texts()
    assert old in include
    with pytest.raises(sequencer.SequencerError):
        sequencer.frozen_levels(include.replace(old, new, 1), deck)


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / "frozen.sp"
    deck.write_text((CASES / "frozen.sp").read_text())
    with pytest.raises(sequencer.SequencerError):
        sequencer.deck_levels(deck)


def test_a_count_is_read_once():
    assert sequencer.count("fail at 2.0 ns: p1 and p2 are high together\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("log", [
    "",
    "fail at 2.0 ns: p1 and p2 are high together\n",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
])
def test_a_log_without_one_count_fails(log):
    with pytest.raises(sequencer.SequencerError):
        sequencer.count(log, "failures")


@pytest.mark.parametrize("program", [
    "import sys; sys.exit(1)",
    "print('ERROR: bench.sv:5: $display does not support argument type (vpiMemory).')",
    "print('FATAL: bench.sv:8: no levels for frozen phase 0')",
])
def test_a_failed_tool_run_fails(tmp_path, program):
    with pytest.raises(sequencer.SequencerError):
        sequencer.run([sys.executable, "-c", program], tmp_path)
