"""Netlist writer tests"""

import re
from pathlib import Path

import pytest

from minshunt.errors import MinshuntError
from minshunt.blocks import limiter
from minshunt.blocks.limiter import check_sizes, load_sizes
from minshunt.netlist import compare_cards, render_netlist, write_netlist
from minshunt.schematic import UNNAMED

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/limiter/sizing.json"
CASES = Path(__file__).parent / "cases"


def _render(sizes):
    return render_netlist(limiter.NAME, limiter.PORTS, limiter.devices(sizes), limiter.GROUPS, "sizes.toml")


def _cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_missing_sizes_file(tmp_path):
    with pytest.raises(MinshuntError, match="is missing"):
        write_netlist(limiter, tmp_path / "absent.toml", tmp_path / "limiter.spice")
    assert not (tmp_path / "limiter.spice").exists()


def test_length_below_kit_minimum(tmp_path):
    with pytest.raises(MinshuntError, match=r"mos\.MS.*length 0\.45 um is outside"):
        write_netlist(limiter, CASES / "sizes_short_channel.toml", tmp_path / "limiter.spice")


# Each device limit, set on a device whose committed size lies elsewhere: the limit passes, just past it fails
LIMITS = [
    ("mos", "M1", "l", 0.5, 0.49, "length 0.49 um is outside"),
    ("mos", "M1", "l", 20.0, 20.01, "length 20.01 um is outside"),
    ("mos", "M1", "w", 0.42, 0.41, "finger width 0.41 um is outside"),
    ("mos", "M1", "w", 100.0, 100.5, "finger width 100.5 um is outside"),
    ("cap", "CG", "l", 2.0, 1.99, "side l 1.99 um is outside"),
    ("cap", "CG", "w", 2.0, 1.99, "side w 1.99 um is outside"),
    ("divider", None, "segment_length", 0.5, 0.49, "segment length 0.49 um is outside"),
    ("divider", None, "segment_length", 400.0, 400.5, "segment length 400.5 um is outside"),
    ("divider", None, "segments", 1, 0, "whole number"),
]


def _table(sizes, section, name, key=None):
    """A size table; a transistor's width limit is set on one finger."""
    table = sizes[section] if name is None else sizes[section][name]
    if section == "mos" and key == "w":
        table.pop("nf", None)
    return table


@pytest.mark.parametrize("section, name, key, limit, past, message", LIMITS)
def test_size_at_a_limit_passes(section, name, key, limit, past, message):
    sizes = load_sizes(SIZES)
    table = _table(sizes, section, name, key)
    print(f"{section} {name or ''} {key} from {table[key]} to its limit {limit}")
    assert table[key] != limit
    table[key] = limit
    check_sizes(sizes)


@pytest.mark.parametrize("section, name, key, limit, past, message", LIMITS)
def test_size_past_a_limit_fails(section, name, key, limit, past, message):
    sizes = load_sizes(SIZES)
    print(f"{section} {name or ''} {key} just past its limit, at {past}")
    _table(sizes, section, name, key)[key] = past
    with pytest.raises(MinshuntError, match=message):
        check_sizes(sizes)


@pytest.mark.parametrize("section, name, key, value, message", [
    ("cap", "CFF", "w", 30.5, "side w 30.5 um is outside"),
    ("mos", "MS", "nf", 300, "finger width"),
    ("mos", "MS", "nf", 0, "whole number"),
    ("divider", None, "width", 0.5, "not one of the xhigh_po widths"),
    ("mos", "M3", "kind", "nfet", "kind must be 'pfet'"),
    ("mos", "M1", "kind", "pfet", "kind must be 'nfet'"),
    ("mos", "M1", "w", "8", "must be a positive number"),
    ("cap", "CFF", "units", 1.5, "whole number"),
])
def test_malformed_size_fails(section, name, key, value, message):
    sizes = load_sizes(SIZES)
    print(f"{section} {name or ''} {key} set to {value!r}")
    _table(sizes, section, name)[key] = value
    with pytest.raises(MinshuntError, match=message):
        check_sizes(sizes)


def test_netlist_holds_every_device():
    print("rendering the netlist from the committed sizes")
    sizes = load_sizes(SIZES)
    cards = _cards(_render(sizes))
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
    shunt = sizes["mos"]["MS"]
    assert f"W={shunt['w']:g}" in cards["XMS"] and f"L={shunt['l']:g}" in cards["XMS"] and f"nf={shunt['nf']}" in cards["XMS"]

    # loop capacitors, one instance a unit
    for bank, bottom in (("CFF", "VREC"), ("CG", "VSS")):
        units = [card for name, card in cards.items() if re.fullmatch(rf"X{bank}\d+", name)]
        assert len(units) == sizes["cap"][bank]["units"]
        assert all(card[1:3] == ["G", bottom] and card[3] == "sky130_fd_pr__cap_mim_m3_1" for card in units)


def test_netlist_has_no_multiplier_or_ideal_element():
    text = _render(load_sizes(SIZES))
    body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    assert all(line.startswith("X") for line in body)
    assert not re.search(r"\bm\s*=", text, re.I)


WRITTEN = {"XM1": (("D1", "VREF", "NT", "VSS"), "nfet", {"W": "4"}), "XM2": (("D2", "VB", "NT", "VSS"), "nfet", {"W": "4"}),
           "XM3": (("D1", "D1", "VREC", "VREC"), "pfet", {"W": "2"})}


def _drawn(**nets):
    return {name: (nets.get(name, card[0]), card[1], card[2]) for name, card in WRITTEN.items()}


def test_unnamed_nets_that_stand_for_one_net_each_match():
    drawn = _drawn(XM1=("net1", "VREF", "net2", "VSS"), XM2=("D2", "VB", "net2", "VSS"), XM3=("net1", "net1", "VREC", "VREC"))
    print(compare_cards(drawn, WRITTEN, unnamed=UNNAMED))
    assert compare_cards(drawn, WRITTEN, unnamed=UNNAMED) == []


@pytest.mark.parametrize("nets, message", [
    # one unnamed net on the drain of M1 and the tail, in both orders of meeting them
    ({"XM1": ("net1", "VREF", "net1", "VSS")}, "XM1: the unnamed net net1 stands for both D1 and NT"),
    ({"XM1": ("net1", "VREF", "net2", "VSS"), "XM2": ("D2", "VB", "net1", "VSS")}, "XM2: the unnamed net net1 stands for both D1 and NT"),
    # two unnamed nets for one written net
    ({"XM1": ("net1", "VREF", "NT", "VSS"), "XM3": ("net2", "net2", "VREC", "VREC")}, "XM3: D1 is drawn as both net1 and net2"),
    # a net drawn by its name in one place and unnamed in another
    ({"XM1": ("net1", "VREF", "NT", "VSS")}, "D1 is drawn both by its name and as the unnamed net net1"),
    # a named net that differs is no match, unnamed or not
    ({"XM2": ("D2", "VREF", "net3", "VSS")}, "XM2: drawn"),
])
def test_unnamed_nets_that_join_or_split_nets_fail(nets, message):
    differences = compare_cards(_drawn(**nets), WRITTEN, unnamed=UNNAMED)
    print(differences)
    assert any(line.startswith(message) for line in differences)


def test_without_unnamed_every_net_is_compared_by_name():
    drawn = _drawn(XM1=("net1", "VREF", "NT", "VSS"), XM3=("net1", "net1", "VREC", "VREC"))
    assert len(compare_cards(drawn, WRITTEN)) == 2
