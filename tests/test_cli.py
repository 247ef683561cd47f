"""Command-line failures"""

import re
from pathlib import Path

import pytest

from minshunt import blocks
from minshunt.cli import main
from minshunt.errors import MinshuntError
from minshunt.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/limiter/sizing.json"
CASES = Path(__file__).parent / "cases"


def _fails(capsys, arguments, message):
    status = main(arguments)
    error = capsys.readouterr().err
    print(f"minshunt {' '.join(arguments)}: exit {status}, {error.strip()}")
    assert status == 2
    assert message in error


def test_layout_without_magic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    _fails(capsys, ["layout", "limiter", "--sizes", str(SIZES), "--build", str(tmp_path / "build")],
           "magic is not on PATH")


def test_layout_with_kit_root_unset(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    _fails(capsys, ["layout", "limiter", "--sizes", str(SIZES), "--build", str(tmp_path / "build")],
           "PDK_ROOT is not set")


def test_netlist_from_garbled_sizes(tmp_path, capsys):
    _fails(capsys, ["netlist", "limiter", "--sizes", str(CASES / "sizes_garbled.toml"), "--out", str(tmp_path / "limiter.spice")],
           "sizes_garbled.toml can't be read")
    assert not (tmp_path / "limiter.spice").exists()


def test_deck_with_kit_root_unset(tmp_path, monkeypatch):
    print("running the iq deck with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MinshuntError, match="PDK_ROOT is not set"):
        run_deck(ROOT / "benches/limiter/iq.spice", tmp_path / "run")


def test_block_that_is_not_registered(tmp_path, capsys):
    _fails(capsys, ["netlist", "nosuch", "--sizes", str(SIZES), "--out", str(tmp_path / "nosuch.spice")],
           "block 'nosuch' is not registered; the registered blocks are limiter")


def test_registered_block_without_folder(tmp_path, monkeypatch, capsys):
    print("registering a second block that has no folder")
    monkeypatch.setattr(blocks, "BLOCKS", ("limiter", "second"))
    _fails(capsys, ["layout", "second", "--sizes", str(SIZES), "--build", str(tmp_path / "build")],
           "block 'second' is registered but its folder")
    assert not (tmp_path / "build").exists()


def test_makefile_builds_the_registered_blocks():
    line = re.search(r"^BLOCKS = (.*)$", (ROOT / "Makefile").read_text(), re.M)
    print(f"Makefile: {line[0] if line else 'no BLOCKS line'}")
    assert line and tuple(line[1].split()) == blocks.BLOCKS


def test_tables_of_an_unknown_corner(tmp_path, capsys):
    _fails(capsys, ["tables", "--out", str(tmp_path), "--corners", "tt", "nocorner"],
           "corner 'nocorner' is not one of the model library's process corners")


def test_plot_without_tables(tmp_path, capsys):
    _fails(capsys, ["plot", "--tables", str(tmp_path / "none"), "--out", str(tmp_path)], "there are no tables in")


def test_tables_with_kit_root_unset(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    _fails(capsys, ["tables", "--out", str(tmp_path), "--corners", "tt"], "PDK_ROOT is not set")


@pytest.mark.parametrize("arguments", [["report", "limiter", "--check"], ["report", "limiter", "--only", "datasheet"]])
def test_report_without_a_sign_off_run(tmp_path, monkeypatch, capsys, arguments):
    monkeypatch.chdir(tmp_path)
    _fails(capsys, arguments, "the sign-off report build/signoff/limiter/report.json is missing; run 'signoff run' first")
