# Lines during long ngspice runs

from pathlib import Path

import pytest
from click.testing import CliRunner

import eclink.char.flow
from eclink import cli, spice
from eclink.char.flow import CharResult

DECK = Path(__file__).resolve().parent / "cases" / "waiting" / "rc_ladder.sp"

# Interval of the report in these tests, far below the run time of the deck
EVERY = 0.1


@pytest.fixture
def quiet_after():
    yield
    spice.set_waiting_report(None)


def test_long_run_names_its_folder(tmp_path, capsys, quiet_after):
    lines = []
    spice.set_waiting_report(lines.append, every=EVERY)
    folder = tmp_path / "ladder"
    print(f"waiting: the RC ladder deck with a line every {EVERY} s")
    measures = spice.run_deck(DECK.read_text(), folder, expected=["settled"], name="ladder")
    print(f"waiting: {len(lines)} lines, the first {lines[:1]}")
    assert measures["settled"] > 0.9
    assert lines, "the deck ended within one interval, so nothing was reported"
    assert lines[0] == f"ngspice: {folder} still running after {EVERY:g} s"
    assert all(line.startswith(f"ngspice: {folder} still running after ") for line in lines)
    if len(lines) > 1:
        assert lines[1].endswith(f" after {2 * EVERY:g} s")
    assert capsys.readouterr().err == ""


def test_no_writer_prints_nothing(tmp_path, capsys, quiet_after):
    lines = []
    spice.set_waiting_report(lines.append, every=EVERY)
    spice.set_waiting_report(None, every=EVERY)
    print("waiting: the same deck with no writer set")
    capsys.readouterr()
    spice.run_deck(DECK.read_text(), tmp_path / "ladder", expected=["settled"], name="ladder")
    captured = capsys.readouterr()
    assert lines == [] and captured.out == "" and captured.err == ""


@pytest.mark.parametrize("every", [0, -1.0, "30", None, True, float("nan")])
def test_interval_must_be_positive(every, quiet_after):
    print(f"waiting: interval {every!r} is refused")
    with pytest.raises(ValueError):
        spice.set_waiting_report(print, every=every)


def test_smallest_interval_is_taken(quiet_after):
    print("waiting: an interval just above zero is taken")
    spice.set_waiting_report(print, every=1e-9)


def test_writer_must_be_callable(quiet_after):
    print("waiting: a writer that cannot be called is refused")
    with pytest.raises(TypeError):
        spice.set_waiting_report("stderr")


def test_commands_report_every_30_s(tmp_path, monkeypatch, quiet_after):
    print("waiting: a command runs with the progress lines as writer at 30 s, and leaves no writer behind")
    seen = []

    def characterise(*args, **options):
        seen.append(spice._waiting)
        return CharResult()

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(eclink.char.flow, "characterise", characterise)
    result = CliRunner().invoke(cli.main, ["char", "--corner", "tt_025C_1v80", "-o", "cells", "--cells", "clkinv_4"])
    assert result.exit_code == 0, result.output
    assert seen == [(cli.progress_line, 30.0)]
    assert spice._waiting[0] is None
