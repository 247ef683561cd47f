"""Schematics, symbols and bench schematics through xschem"""

import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import copy_package
from minshunt.blocks.limiter import drawing
from minshunt.blocks.limiter.circuit import GROUPS, PORTS, devices, load_sizes
from minshunt.blocks.limiter.sizing import Conditions
from minshunt.errors import MinshuntError
from minshunt.netlist import compare_cards, read_cards, render_netlist
from minshunt.checks.wiring import check_page, library
from minshunt.schematic import UNNAMED, Page, Xschem, tidy_netlist
from minshunt.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/limiter/sizing.json"
CONDITIONS = ROOT / "designs/limiter/conditions.toml"
LIMITS = ROOT / "signoff/limiter.limits.toml"


def _drawing(block):
    return importlib.import_module(f"minshunt.blocks.{block}.drawing")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("draw")
    print(f"drawing and netlisting the limiter in {build}")
    os.chdir(ROOT)
    return build, drawing.build_views(SIZING, Conditions(CONDITIONS), build, png=False, limits=LIMITS)


def test_drawn_netlist_matches_the_written_one(built):
    build, _ = built
    drawn = read_cards((build / "netlist/limiter.spice").read_text())
    written = read_cards(render_netlist("limiter", PORTS, devices(load_sizes(SIZING)), GROUPS, "sizing.json"))
    print(f"{len(drawn)} devices drawn, {len(written)} written")
    assert compare_cards(drawn, written, unnamed=UNNAMED) == []
    assert (build / "netlist/limiter.spice").read_text().splitlines()[2] == ".subckt limiter VREC VREF VSS"


def test_the_page_is_wired_within_its_groups():
    found = check_page(ROOT / "designs/limiter/limiter.sch", library([ROOT / "designs/limiter"]), drawing.PROBED)
    print(f"{found.devices} devices in {found.groups} groups, {found.wires} wires, {found.labels} labels, {found.ports} ports")
    assert found.faults == []


def test_compare_finds_a_changed_size_and_a_missing_device():
    written = {"XM1": (("D1", "VREF", "NT", "VSS"), "nfet", {"W": "40", "L": "4"}), "XM2": (("D2", "VB", "NT", "VSS"), "nfet", {"W": "40", "L": "4"})}
    drawn = {"XM1": (("D1", "VREF", "NT", "VSS"), "nfet", {"W": "44", "L": "4"})}
    differences = compare_cards(drawn, written)
    print(differences)
    assert len(differences) == 2 and differences[0].startswith("XM1:") and "XM2 is missing" in differences[1]


def test_read_cards_refuses_a_multiplier():
    with pytest.raises(ValueError, match="multiplier other than 1"):
        read_cards("XM1 D G S B nfet W=1 L=1 m=2\n")


def _in_copy(tmp_path, patch, script):
    """Run script with a copy of the package, patched, from the project's root."""
    source = copy_package(tmp_path, patch)
    return subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(source)))


def test_a_drawing_that_loses_a_device_is_caught(tmp_path):
    script = f"""
from pathlib import Path
from minshunt.blocks.limiter import drawing
from minshunt.blocks.limiter.circuit import GROUPS, PORTS, devices, load_sizes
from minshunt.blocks.limiter.sizing import Conditions
from minshunt.netlist import compare_cards, read_cards, render_netlist
build = Path({str(tmp_path / "build")!r})
drawing.build_views({str(SIZING)!r}, Conditions({str(CONDITIONS)!r}), build, png=False, limits={str(LIMITS)!r})
drawn = read_cards((build / "netlist/limiter.spice").read_text())
written = read_cards(render_netlist("limiter", PORTS, devices(load_sizes({str(SIZING)!r})), GROUPS, "sizing.json"))
for line in compare_cards(drawn, written):
    print(line)
"""
    done = _in_copy(tmp_path, "drawing_drops_device.patch", script)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "XRA1 is missing from the drawn netlist" in done.stdout


@pytest.mark.parametrize("bench", drawing.BENCHES)
def test_bench_prints_the_locked_figures(built, bench):
    build, _ = built
    deck = (build / f"benches/limiter/{bench}.spice").read_text()
    print(f"{bench} prints {sorted(drawing.printed_figures(deck))}")
    drawing.check_figures(bench, deck, Spec(LIMITS))


def test_a_bench_that_prints_an_unlocked_figure_is_caught(tmp_path):
    script = f"""
from pathlib import Path
from minshunt.blocks.limiter import drawing
from minshunt.blocks.limiter.sizing import Conditions
drawing.build_views({str(SIZING)!r}, Conditions({str(CONDITIONS)!r}), Path({str(tmp_path / "build")!r}), png=False, limits={str(LIMITS)!r})
"""
    done = _in_copy(tmp_path, "bench_unlocked_figure.patch", script)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "bench stb prints figures that no locked row reads (phase_at)" in done.stderr


@pytest.mark.parametrize("printed, message", [
    ("print pm\nprint pm\n", None),
    ("print pm fcross\n", "no locked row reads (fcross)"),
    ("let pm = 1\n", "leaves out locked figures (pm)"),
])
def test_figure_check_on_small_decks(printed, message):
    if message is None:
        drawing.check_figures("stb", printed, Spec(LIMITS))
        return
    with pytest.raises(MinshuntError, match=message.replace("(", r"\(").replace(")", r"\)")):
        drawing.check_figures("stb", printed, Spec(LIMITS))


@pytest.mark.parametrize("block", ["limiter", "bandgap"])
def test_views_built_at_another_path_are_the_committed_ones(tmp_path, block):
    other = tmp_path / "elsewhere" / "minshunt"
    for folder in ("src", "designs", "benches", "signoff"):
        shutil.copytree(ROOT / folder, other / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    done = subprocess.run([sys.executable, "-m", "minshunt.cli", "draw", block, "--no-png"], cwd=other,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(other / "src")))
    print(done.stdout[-500:] + done.stderr)
    assert done.returncode == 0
    views = _drawing(block).views(other / "build")
    print(f"{len(views)} views compared with their committed copies")
    differ = [str(committed) for built, committed in views.items() if built.read_bytes() != (ROOT / committed).read_bytes()]
    assert differ == []


def test_missing_xschem_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MinshuntError, match="xschem is not on PATH"):
        Xschem(tmp_path).netlist(tmp_path / "any.sch", "any")


def test_failing_xschem_stops_the_build(tmp_path):
    # a source whose nets go nowhere: xschem reports them and exits non-zero
    page = Page("a page with nothing driven")
    page.place("res.sym", 0, 0, {"P": "a"}, name="r1", value="1k")
    page.place("sky130_fd_pr/nfet_g5v0d10v5.sym", 200, 0, {"G": "b"}, name="M1", L="1", W="1", nf="1", mult="1",
               model="nfet_g5v0d10v5", spiceprefix="X")
    (tmp_path / "broken.sch").write_text(page.render())
    with pytest.raises(MinshuntError, match="xschem failed on"):
        Xschem(tmp_path / "runs").netlist(tmp_path / "broken.sch", "broken")


def test_a_netlist_without_its_path_line_fails():
    with pytest.raises(MinshuntError, match="sch_path line"):
        tidy_netlist(".subckt limiter VREC VREF VSS\n.ends\n", "designs/limiter/limiter.sch", "note")


@pytest.mark.parametrize("block", ["limiter", "bandgap"])
def test_the_schematic_is_drawn_as_png(block):
    picture = ROOT / f"build/draw/{block}/{block}.png"
    assert picture.is_file(), f"make draw writes build/draw/{block}/{block}.png"
    data = picture.read_bytes()
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    print(f"{picture}: {width} x {height} pixels")
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (width, height) == _drawing(block).PICTURE


@pytest.mark.parametrize("block", ["limiter", "bandgap"])
def test_every_committed_view_says_what_wrote_it(block):
    for committed in _drawing(block).views().values():
        lines = (ROOT / committed).read_text().splitlines()
        print(f"{committed}: {lines[1][:80]}")
        assert "Written by" in lines[1] and f"minshunt draw {block}" in lines[1], committed
