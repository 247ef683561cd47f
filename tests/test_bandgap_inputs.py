"""Bandgap inputs and sign-off runs"""

import os
import re
import shutil
from pathlib import Path

import pytest

from minshunt.cli import main
from minshunt.errors import MinshuntError
from minshunt.spice import signoff_sim

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"

# Input files of minshunt size bandgap, as the command finds them in its folder
FILES = {
    "limits": Path("signoff/bandgap.limits.toml"),
    "conditions": Path("designs/bandgap/conditions.toml"),
    "choices": Path("designs/bandgap/choices.toml"),
}


def _tree(tmp_path, kind=None, edit=None):
    """A copy of the sizing's inputs under tmp_path, one of them edited when asked."""
    tree = tmp_path / "tree"
    for name, path in FILES.items():
        (tree / path).parent.mkdir(parents=True, exist_ok=True)
        text = (ROOT / path).read_text()
        if name == kind:
            edited = edit(text)
            assert edited != text, f"the edit left {path} as it was"
            text = edited
        (tree / path).write_text(text)
    return tree


def _size(tmp_path, monkeypatch, capsys, tree):
    """Run minshunt size bandgap in the copy. Returns the exit, the error text and the sizing files it may have written."""
    monkeypatch.chdir(tree)
    out = tmp_path / "sizing.json"
    arguments = ["size", "bandgap", "--limits", str(tree / FILES["limits"]), "--tables", str(TABLES), "--out", str(out)]
    status = main(arguments)
    error = capsys.readouterr().err
    print(f"minshunt {' '.join(arguments[:2])}: exit {status}, {error.strip()}")
    return status, error, (out, tree / "designs/bandgap/sizing.json")


def _drop_row(name):
    return lambda text: re.sub(rf'\[\[spec\]\]\nname = "{name}"\n(.+\n)+?\n', "", text, count=1)


def _drop_section(name):
    return lambda text: re.sub(rf"^\[{name}\]\n(?:[^\[\n].*\n)*", "", text, count=1, flags=re.M)


# Edits of one input each, and what the command must say
BAD = [
    ("missing row", "limits", _drop_row("psrr_worst"), "the row 'psrr_worst' is missing"),
    ("garbled limits", "limits", lambda text: text.replace("[[corner]]", "[[corner]", 1), "limits file"),
    ("garbled conditions", "conditions", lambda text: text.replace("[supply]", "[supply", 1), "conditions file"),
    ("garbled choices", "choices", lambda text: text.replace("[core]", "[core", 1), "choices file"),
    ("missing conditions section", "conditions", _drop_section("tempco"), "conditions.toml: section [tempco] is missing"),
]


@pytest.mark.parametrize("case, kind, edit, message", BAD, ids=[bad[0] for bad in BAD])
def test_a_bad_input_writes_nothing(tmp_path, monkeypatch, capsys, case, kind, edit, message):
    print(f"{case}: editing the copy of {FILES[kind]}")
    tree = _tree(tmp_path, kind, edit)
    status, error, written = _size(tmp_path, monkeypatch, capsys, tree)
    assert status == 2
    assert message in error
    if case.startswith("garbled"):
        assert "can't be read" in error
    assert not any(path.exists() for path in written)


def test_a_limit_no_size_meets_writes_nothing(tmp_path, monkeypatch, capsys):
    # Run the whole sizing against an area no bandgap fits
    print("sizing against an area limit of 1000 um2")
    tree = _tree(tmp_path, "limits", lambda text: text.replace("max = 40000", "max = 1000"))
    status, error, written = _size(tmp_path, monkeypatch, capsys, tree)
    assert status == 2
    assert "area estimate of" in error and "past the limit of 1000 um2 by" in error
    assert not any(path.exists() for path in written)


# Exit of signoff sim
@pytest.mark.parametrize("status, last, passes", [
    (0, "Signed off.", True),
    (1, "Not a sign-off. 1 row missed.", True),
    (1, "Traceback: the run stopped", False),
    (2, "Not a sign-off. 1 row missed.", False),
    (1, "Not a sign-off. 1 row missed.\necho 'warning: late' >&2", True),
], ids=["exit 0", "exit 1 closed", "exit 1 unclosed", "exit 2", "exit 1 closed then a warning"])
def test_signoff_sim_exit(tmp_path, monkeypatch, status, last, passes):
    # Put a fake signoff first on PATH that prints a figure and a last line
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "signoff"
    closing, _, after = last.partition("\n")
    fake.write_text(f"#!/bin/sh\necho 'tempco.drift = 0.004'\necho '{closing}'\n{after}\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
    assert shutil.which("signoff") == str(fake)
    print(f"signoff sim exits {status} after '{last}': expected to {'pass' if passes else 'fail'}")

    # Run it, then check the log it leaves either way
    out = tmp_path / "out"
    if passes:
        command, folder = signoff_sim(tmp_path / "bandgap.toml", "tempco", "tt", out)
        assert command[:2] == ["signoff", "sim"] and folder == out
    else:
        with pytest.raises(MinshuntError, match="signoff sim failed on tempco at tt") as error:
            signoff_sim(tmp_path / "bandgap.toml", "tempco", "tt", out)
        print(error.value)
        assert closing in str(error.value)
    assert closing in (out / "sim.log").read_text()
