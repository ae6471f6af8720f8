import time

import numpy as np
import pytest

from detenta import spice

from conftest import CASES

FIT_CASES = CASES / "fit"


def deck(name):
    return (FIT_CASES / name).read_text()


# thread count

def test_one_thread_is_added_at_the_top_of_the_control_section():
    text = spice.one_thread(deck("divider.sp"))
    lines = text.splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert text.count("num_threads") == 1


def test_one_thread_keeps_the_callers_setting():
    given = deck("divider.sp").replace(".control\n", ".control\nset num_threads = 1\n")
    assert spice.one_thread(given).count("num_threads") == 1


def test_more_threads_are_refused():
    given = deck("divider.sp").replace(".control\n", ".control\nset num_threads=4\n")
    with pytest.raises(spice.SpiceError, match="num_threads=4"):
        spice.one_thread(given)


def test_a_deck_without_control_section_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="no .control section"):
        spice.run("* no control\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n", tmp_path)


# runs

def test_a_good_deck_runs_with_one_thread(tmp_path):
    output = spice.run(deck("divider.sp"), tmp_path)
    assert "Circuit: * divider" in output
    assert "set num_threads=1" in (tmp_path / "deck.sp").read_text()
    values = spice.read_wrdata(tmp_path / "divider.txt", 4)
    assert values[0, 1] == pytest.approx(1.5)
    assert values[0, 3] == pytest.approx(2.0)


def test_a_title_is_not_read_as_an_error(tmp_path):
    output = spice.run(deck("divider.sp").replace("* divider", "* fatal error study"), tmp_path)
    assert "Circuit: * fatal error study" in output
    assert (tmp_path / "deck.log").read_text() == output


@pytest.mark.parametrize("name, message", [
    ("unknown_command.sp", "no such command"),
    ("missing_vector.sp", "no such vector"),
    ("missing_model.sp", "could not find a valid modelname"),
    ("missing_library.sp", "Could not find library file"),
])
def test_errors_that_ngspice_prints_raise(tmp_path, name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck(name), tmp_path)


def test_a_non_zero_exit_raises(tmp_path, monkeypatch):
    # `false` stands in for an ngspice that dies without a word
    monkeypatch.setattr(spice, "NGSPICE", "false")
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(deck("divider.sp"), tmp_path)


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice_not_installed")
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck("divider.sp"), tmp_path)


def test_a_time_out_raises(tmp_path):
    start = time.monotonic()
    with pytest.raises(spice.SpiceError, match="more than 1 s"):
        spice.run(deck("long_transient.sp"), tmp_path, timeout=1)
    assert time.monotonic() - start < 10


# wrdata files

def test_wrdata_rows_are_read_and_blank_lines_skipped():
    values = spice.read_wrdata(FIT_CASES / "good.txt", 3)
    assert values.shape == (3, 3)
    np.testing.assert_allclose(values[:, 0], [0, 0.005, 0.01])
    assert values[2, 2] == pytest.approx(1.9027e-13, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, columns, message", [
    ("nonexistent.txt", 3, "wrote no"),
    ("empty.txt", 3, "holds no data"),
    ("blank.txt", 3, "holds no data"),
    ("garbled.txt", 3, "garbled.txt:2: not a row of numbers"),
    ("short_row.txt", 3, "short_row.txt:2: 2 columns where 3"),
    ("good.txt", 4, "good.txt:1: 3 columns where 4"),
    ("not_finite.txt", 3, "not finite"),
])
def test_bad_wrdata_files_raise(name, columns, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(FIT_CASES / name, columns)


# sessions

DIVIDER = "* divider\nV1 a 0 DC 1\nR1 a b 1k\nR2 b 0 3k\n.end\n"


def test_a_session_reads_values_in_one_exchange(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.command("op")
        assert session.values("v(b)", "v(a)-v(b)") == pytest.approx([0.75, 0.25])
        session.command("alter V1 dc = 2", "op")
        assert session.values("v(b)") == pytest.approx([1.5])


def test_a_session_error_belongs_to_its_command(tmp_path):
    with spice.Session(DIVIDER, tmp_path) as session:
        session.command("op")
        with pytest.raises(spice.SpiceError, match="v\\(nosuch\\)"):
            session.values("v(nosuch)")
        with pytest.raises(spice.SpiceError, match="dc Vnone"):
            session.command("dc Vnone 0 1 0.1")
        assert session.values("v(b)") == pytest.approx([0.75])


def test_a_session_that_stops_is_reported(tmp_path):
    session = spice.Session(DIVIDER, tmp_path)
    session.process.kill()
    session.process.wait()
    with pytest.raises(spice.SpiceError, match="stopped"):
        session.command("op")
    session.close()
