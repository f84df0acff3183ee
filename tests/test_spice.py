# ------------------------------------------------------------------------------
# test_spice.py  shared runs of repeated decks
# ------------------------------------------------------------------------------

import pytest

from tdc import spice


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SHARED", tmp_path / "shared")
    calls = []

    def run(deck, folder, name):
        calls.append((deck, folder, name))
        return f"gain = {len(calls)}\n"

    monkeypatch.setattr(spice, "run", run)
    return calls


def deck_in(folder, body="r1 a 0 1k\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(body)
    return f"* run in {folder}\n.include {folder / 'cells.spice'}\n.lib {spice.KIT_LIB} tt\n.end\n"


def test_expanded_inserts_project_files_and_keeps_kit_paths(tmp_path):
    text = spice.expanded(deck_in(tmp_path / "one"))
    assert "r1 a 0 1k" in text and str(tmp_path) not in text
    assert f".lib {spice.KIT_LIB} tt" in text


def test_expanded_missing_or_circular_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.expanded(f".include {tmp_path / 'absent.spice'}\n")
    loop = tmp_path / "loop.spice"
    loop.write_text(f".include {loop}\n")
    with pytest.raises(spice.SimulationError):
        spice.expanded(f".include {loop}\n")


def test_same_deck_in_two_folders_runs_once(tmp_path, shared):
    first = spice.run_shared(deck_in(tmp_path / "one"), tmp_path / "one", "trim")
    second = spice.run_shared(deck_in(tmp_path / "two"), tmp_path / "two", "trim")
    assert len(shared) == 1
    assert spice.values(first) == spice.values(second) == {"gain": [1.0]}
    assert (tmp_path / "two" / "trim.sp").is_file()
    assert spice.values((tmp_path / "two" / "trim.log").read_text()) == {"gain": [1.0]}


def test_changed_include_runs_again(tmp_path, shared):
    spice.run_shared(deck_in(tmp_path / "one"), tmp_path / "one", "trim")
    again = spice.run_shared(deck_in(tmp_path / "two", "r1 a 0 2k\n"), tmp_path / "two", "trim")
    assert len(shared) == 2 and spice.values(again) == {"gain": [2.0]}


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SHARED", tmp_path / "shared")
    calls = []

    def failing(deck, folder, name):
        calls.append(name)
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(spice, "run", failing)
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            spice.run_shared(deck_in(tmp_path / "one"), tmp_path / "one", "trim")
    assert len(calls) == 2


def test_relative_include_is_read_from_the_including_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text("c1 a 0 1f\n")
    (tmp_path / "cells" / "outer.spice").write_text(".include inner.spice\n")
    text = spice.expanded(".include cells/outer.spice\n", tmp_path)
    assert text.strip() == "c1 a 0 1f"


@pytest.mark.parametrize("line", ['.include "{path}"', ".include '{path}'", ".INCLUDE {path}"])
def test_quoted_or_upper_case_include_is_expanded(tmp_path, line):
    inner = tmp_path / "cell.sp"
    inner.write_text("c1 a 0 1f\n")
    assert spice.expanded(line.format(path=inner) + "\n").strip() == "c1 a 0 1f"


def test_include_of_a_changed_file_in_the_header_changes_the_key(tmp_path):
    inner = tmp_path / "cell.sp"
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{inner}"\n')
    inner.write_text("c1 a 0 1f\n")
    first = spice.expanded(f".include {header}\n")
    inner.write_text("c1 a 0 2f\n")
    assert spice.expanded(f".include {header}\n") != first


def test_library_outside_the_kit_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.expanded(f".lib {tmp_path / 'models.lib'} tt\n")
    assert spice.expanded(f".lib {spice.KIT_LIB} tt\n").strip() == f".lib {spice.KIT_LIB} tt"
