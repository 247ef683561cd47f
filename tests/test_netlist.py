"""Netlist writer tests"""

import re
from pathlib import Path

import pytest

from minshunt.errors import MinshuntError
from minshunt.limiter.circuit import check_sizes, load_sizes
from minshunt.limiter.netlist import render_netlist, write_netlist

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/limiter/sizes.toml"
CASES = Path(__file__).parent / "cases"


def _cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_missing_sizes_file(tmp_path):
    with pytest.raises(MinshuntError, match="is missing"):
        write_netlist(tmp_path / "absent.toml", tmp_path / "limiter.spice")
    assert not (tmp_path / "limiter.spice").exists()


def test_garbled_sizes_file(tmp_path):
    with pytest.raises(MinshuntError, match="can't be read"):
        write_netlist(CASES / "sizes_garbled.toml", tmp_path / "limiter.spice")


def test_length_below_kit_minimum(tmp_path):
    with pytest.raises(MinshuntError, match=r"mos\.MS.*length 0\.45 um is outside"):
        write_netlist(CASES / "sizes_short_channel.toml", tmp_path / "limiter.spice")


def test_length_at_kit_minimum_passes():
    sizes = load_sizes(SIZES)
    sizes["mos"]["MS"]["l"] = 0.5
    check_sizes(sizes)


@pytest.mark.parametrize("section, key, value, message", [
    ("cap", "w", 30.5, "side w 30.5 um is outside"),
    ("mos", "nf", 300, "finger width"),
    ("divider", "width", 0.5, "not one of the xhigh_po widths"),
    ("divider", "segments", 0, "whole number"),
    ("mos", "kind", "nfet", "kind must be 'pfet'"),
])
def test_size_past_a_limit(section, key, value, message):
    sizes = load_sizes(SIZES)
    table = {"cap": sizes["cap"].get("CFF"), "mos": sizes["mos"]["M3"] if key == "kind" else sizes["mos"]["MS"],
             "divider": sizes["divider"]}[section]
    table[key] = value
    with pytest.raises(MinshuntError, match=message):
        check_sizes(sizes)


def test_netlist_holds_every_device():
    print("rendering the netlist from the committed sizes")
    sizes = load_sizes(SIZES)
    cards = _cards(render_netlist(sizes, "sizes.toml"))
    legs = sizes["divider"]["segments"]

    # divider, bias and dummies
    assert sum(name.startswith("XRA") for name in cards) == legs
    assert sum(name.startswith("XRB") for name in cards) == legs
    assert sum(name.startswith("XRC") for name in cards) == sizes["bias_resistor"]["segments"]
    assert cards["XRD1"][1:4] == ["VSS", "VSS", "VSS"]
    assert cards["XRA1"][1] == "VREC" and cards[f"XRA{legs}"][2] == "VB"
    assert cards["XRB1"][1] == "VB" and cards[f"XRB{legs}"][2] == "VSS"

    # amplifier, bias device and shunt
    expected = {
        "XMB": "NBIAS NBIAS VSS VSS nfet", "XMT": "NT NBIAS VSS VSS nfet",
        "XM1": "D1 VREF NT VSS nfet", "XM2": "D2 VB NT VSS nfet",
        "XM3": "D1 D1 VREC VREC pfet", "XM4": "D2 D2 VREC VREC pfet",
        "XM5": "X D1 VREC VREC pfet", "XM6": "G D2 VREC VREC pfet",
        "XM7": "X X VSS VSS nfet", "XM8": "G X VSS VSS nfet", "XMS": "VREC G VSS VSS nfet",
    }
    for name, text in expected.items():
        *nets, kind = text.split()
        assert cards[name][1:5] == nets, name
        assert cards[name][5] == f"sky130_fd_pr__{kind}_g5v0d10v5", name
    assert "W=100" in cards["XMS"] and "L=0.5" in cards["XMS"] and "nf=10" in cards["XMS"]

    # loop capacitors, one instance a unit
    for bank, bottom in (("CFF", "VREC"), ("CG", "VSS")):
        units = [card for name, card in cards.items() if re.fullmatch(rf"X{bank}\d+", name)]
        assert len(units) == sizes["cap"][bank]["units"]
        assert all(card[1:3] == ["G", bottom] and card[3] == "sky130_fd_pr__cap_mim_m3_1" for card in units)


def test_netlist_has_no_multiplier_or_ideal_element():
    text = render_netlist(load_sizes(SIZES), "sizes.toml")
    body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    assert all(line.startswith("X") for line in body)
    assert not re.search(r"\bm\s*=", text, re.I)


def test_committed_netlist_is_current():
    committed = (ROOT / "designs/limiter/limiter.spice").read_text()
    assert committed == render_netlist(load_sizes(SIZES), "designs/limiter/sizes.toml")
