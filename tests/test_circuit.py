from pathlib import Path

import pytest

from iguzero import circuit
from iguzero.search import SearchError

ROOT = Path(__file__).resolve().parent.parent


def test_root_becomes_a_lower_case_link(tmp_path):
    folder = tmp_path / "Run_Folder"
    folder.mkdir()
    text = circuit.project_text("spice/sequencer.spice", folder)
    assert "$ROOT" not in text
    assert '"project/build/rtl/sequencer.vvp"' in text
    assert (folder / "project").resolve() == ROOT
    assert circuit.project_text("spice/sequencer.spice", folder) == text


CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit(tmp_path, monkeypatch):
    cells = tmp_path / "kit" / CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* standard cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return cells


def test_circuit_is_typed_out_from_the_decks_include(tmp_path, monkeypatch):
    cells = kit(tmp_path, monkeypatch)
    text = circuit.circuit_text(tmp_path)
    assert "$ROOT" not in text and "$PDK_ROOT" not in text
    for subcircuit in ("sequencer", "wire_loads", "iguzero", "harness"):
        assert f".subckt {subcircuit} " in text.lower()
    assert ".subckt core " not in text.lower(), "the drawn core comes from the configuration"
    assert f".include {cells}" in text


@pytest.mark.parametrize("text, message", [
    (".include $ROOT/spice/core.spice\nvstray a 0 1\n", "cannot read"),
    (".include $ROOT/spice/nothing.spice\n", "missing"),
    ("* comments only\n", "includes nothing"),
])
def test_garbled_circuit_fails(tmp_path, monkeypatch, text, message):
    kit(tmp_path, monkeypatch)
    include = tmp_path / "circuit.inc"
    include.write_text(text)
    with pytest.raises(SearchError, match=message):
        circuit.circuit_text(tmp_path, circuit=include)


def test_circuit_with_a_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SearchError, match="missing"):
        circuit.circuit_text(tmp_path)


def test_a_replaced_file_stands_in_its_place(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    stand_in = ".subckt sequencer dvdd dvss\n.ends sequencer"
    text = circuit.circuit_text(tmp_path, replace={"spice/sequencer.spice": stand_in})
    assert stand_in in text
    assert "d_cosim" not in text
    assert ".subckt iguzero " in text


def test_a_replacement_for_a_file_not_included_fails(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    with pytest.raises(SearchError, match="does not include"):
        circuit.circuit_text(tmp_path, replace={"spice/nothing.spice": "* nothing"})
