"""Limiter loop broken at the pin and at the shunt gate"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from minshunt.blocks.limiter.loopbreak import gate_deck, loop_breaks, pin_deck, split_gate
from minshunt.errors import MinshuntError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "designs/limiter/limiter.spice"
SHUNT = next(line for line in NETLIST.read_text().splitlines() if line.startswith("XMS "))
STB = ROOT / "benches/limiter/stb.spice"

# Temperature, rs and source voltage of each comparison at tt
CONDITIONS = {
    "rs1k-5v5": (27.0, 1e3, 5.5),
    "rs10k-3v0": (27.0, 1e4, 3.0),
}

# Netlist edits that split_gate must refuse, with the message it gives
GARBLED = {
    "empty": (lambda text: "", "no '.subckt limiter' line"),
    "other_subckt": (lambda text: text.replace(".subckt limiter ", ".subckt limiter2 "), "no '.subckt limiter' line"),
    "no_ends": (lambda text: text.replace("\n.ends", "\n"), "no '.ends' line"),
    "no_shunt": (lambda text: text.replace("XMS VREC G VSS VSS", "* XMS VREC G VSS VSS"), "0 XMS instances"),
    "two_shunts": (lambda text: text.replace("\n.ends", "\nXMS VREC G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n.ends"), "2 XMS instances"),
    "shunt_outside": (lambda text: text.replace("XMS VREC G VSS VSS", "XMT2 VREC G VSS VSS") + "XMS VREC G VSS VSS model\n", "0 XMS instances"),
    "gate_not_g": (lambda text: text.replace("XMS VREC G VSS", "XMS VREC VB VSS"), "gate of XMS is VB"),
    "short_shunt": (lambda text: text.replace(SHUNT, "XMS VREC G VSS"), "too few nodes"),
    "gs_taken": (lambda text: text.replace("\nXM8 G ", "\nXM8 GS "), "already has a net GS"),
    "g_port": (lambda text: text.replace(".subckt limiter VREC VREF VSS", ".subckt limiter VREC VREF VSS G"), "already hold G or GS"),
}


def test_split_gate_moves_only_the_shunt_gate():
    original = NETLIST.read_text().splitlines()
    split = split_gate(NETLIST.read_text()).splitlines()
    assert len(split) == len(original)
    changed = {index: (old, new) for index, (old, new) in enumerate(zip(original, split)) if old != new}
    for old, new in changed.values():
        print(f"'{old}' -> '{new}'")

    # the header, the shunt and the end, and nothing else
    assert sorted(new for _, new in changed.values()) == sorted([
        ".subckt limiter_split VREC VREF VSS G GS",
        SHUNT.replace("XMS VREC G ", "XMS VREC GS "),
        ".ends limiter_split",
    ])
    instances = [line.split() for line in split if line.startswith("X")]
    assert [fields[0] for fields in instances if "GS" in fields[1:]] == ["XMS"]


@pytest.mark.parametrize("case", GARBLED)
def test_split_gate_refuses_a_garbled_netlist(case):
    edit, message = GARBLED[case]
    text = NETLIST.read_text()
    garbled = edit(text)
    assert garbled != text or case == "empty"
    print(f"{case}: expecting '{message}'")
    with pytest.raises(MinshuntError, match=message):
        split_gate(garbled)


def test_pin_deck_injects_as_the_stb_bench_does():
    deck = pin_deck("limiter.spice", 27.0, 1e3, 3.0).splitlines()

    # every card and command of the bench but the source's value and its alter
    cards = [line for line in STB.read_text().splitlines()
             if line.strip() and not line.startswith(("*", ".", "vsrc", "alter"))]
    print(f"{len(cards)} cards of {STB.name} looked for in the pin deck")
    assert cards and [card for card in cards if card not in deck] == []
    assert "vsrc src 0 {vsource}" in deck
    assert ".param vsource=3 rs=1000 cload=1e-09 vref=1.2" in deck


def test_gate_deck_breaks_between_g_and_the_shunt_gate():
    deck = gate_deck("limiter_split.spice", 27.0, 1e3, 3.0).splitlines()
    print("\n".join(line for line in deck if line.startswith(("xdut", "vbreak", "let loop"))))
    assert "xdut vrec ref 0 g gs limiter_split" in deck
    assert "vbreak g gs dc 0 ac 1" in deck
    assert "let loop = -v(g)/v(gs)" in deck


@pytest.fixture(scope="module")
def breaks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loopbreak")
    print(f"breaking the loop at the pin and at the gate in {folder}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda case: loop_breaks(NETLIST, folder / case, *CONDITIONS[case]), CONDITIONS)
        return dict(zip(CONDITIONS, found))


@pytest.mark.parametrize("case", CONDITIONS)
def test_gate_break_matches_pin_injection(breaks, case):
    found = breaks[case]
    print(f"{case}: pin {found.pin_crossover:.5g} Hz, {found.pin_margin:.2f} deg; "
          f"gate {found.gate_crossover:.5g} Hz, {found.gate_margin:.2f} deg")
    assert found.gate_margin == pytest.approx(found.pin_margin, abs=3.0)
    assert found.gate_crossover == pytest.approx(found.pin_crossover, rel=0.05)
