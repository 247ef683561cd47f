"""Bandgap schematic, symbol and bench schematics through xschem"""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, copy_package
from minshunt.blocks.bandgap import circuit, drawing
from minshunt.blocks.bandgap.sizing import Conditions
from minshunt.checks.wiring import check_page, library
from minshunt.netlist import compare_cards, read_cards, render_netlist
from minshunt.schematic import UNNAMED

SIZING = ROOT / "designs/bandgap/sizing.json"
CONDITIONS = ROOT / "designs/bandgap/conditions.toml"
LIMITS = ROOT / "signoff/bandgap.limits.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("draw")
    print(f"drawing and netlisting the bandgap in {build}")
    os.chdir(ROOT)
    return build, drawing.build_views(SIZING, Conditions(CONDITIONS), build, png=False, limits=LIMITS)


def test_drawn_netlist_matches_the_template_one(built):
    build, _ = built
    text = (build / "netlist/bandgap.spice").read_text()
    drawn = read_cards(text)
    written = read_cards(render_netlist("bandgap", circuit.PORTS, circuit.devices(circuit.load_sizes(SIZING)), circuit.GROUPS, "sizing.json"))
    unnamed = {net for nets, _, _ in drawn.values() for net in nets if net.startswith("net")}
    print(f"{len(drawn)} devices drawn, {len(written)} written; {len(unnamed)} nets drawn without a label")
    assert compare_cards(drawn, written, unnamed=UNNAMED) == []
    assert text.splitlines()[2] == ".subckt bandgap VREC VREF READY VSS"


def test_the_page_is_wired_within_its_groups():
    found = check_page(ROOT / "designs/bandgap/bandgap.sch", library([ROOT / "designs/bandgap"]), drawing.probed())
    print(f"{found.devices} devices in {found.groups} groups, {found.wires} wires, {found.labels} labels, {found.ports} ports")
    assert found.faults == []


def test_a_label_in_place_of_a_wire_is_caught(tmp_path):
    script = f"""
from pathlib import Path
from minshunt.blocks.bandgap import drawing
from minshunt.blocks.bandgap.sizing import Conditions
drawing.build_views({str(SIZING)!r}, Conditions({str(CONDITIONS)!r}), Path({str(tmp_path / "build")!r}), png=False, limits={str(LIMITS)!r})
"""
    source = copy_package(tmp_path, "page_wire_to_label.patch")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(source)))
    print(done.stdout[-300:] + done.stderr[-600:])
    assert done.returncode != 0
    assert "is not drawn for a reader" in done.stderr
    assert "MP7 pin G in second stage carries only the label Y" in done.stderr


@pytest.mark.parametrize("bench", drawing.BENCHES)
def test_each_bench_places_the_bandgap_once(built, bench):
    build, _ = built
    deck = (build / f"benches/bandgap/{bench}.spice").read_text()
    lines = [line for line in deck.splitlines() if line.startswith("xdut ")]
    print(f"{bench}: {lines}")
    assert lines == ["xdut vrec vref ready 0 bandgap"]
    assert deck.count(".include ../../designs/bandgap/bandgap.spice") == 1
