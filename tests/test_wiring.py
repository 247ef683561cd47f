"""Wiring check of xschem pages"""

import pytest

from minshunt.checks.wiring import check_page, check_sheet, library, read_sheet, require_wired, symbol_pins
from minshunt.errors import MinshuntError
from minshunt.schematic import Page


def two_resistors(joined="wire", label="B", probed=(), folder=None):
    """Two resistors in series in one group, their middle joined by a wire or by labels, ends at ports."""
    page = Page("two resistors")
    page.group("chain", -100, -100, 300, 200)
    first = page.device("res.sym", 0, 0, name="r1", value="1k", m="1")
    second = page.device("res.sym", 0, 100, name="r2", value="1k", m="1")
    if joined == "wire":
        page.wire(first["M"], second["P"])
        page.wire((0, 50), (60, 50))
        page.label(60, 50, label, right=True)
    else:
        page.label(*first["M"], label)
        page.label(*second["P"], label)
    for net, pin, end in (("A", first["P"], (0, -60)), ("C", second["M"], (0, 160))):
        page.wire(pin, end)
        page.label(*end, net)
        page.port("iopin", -300, end[1], net)
        page.wire((-300, end[1]), (-250, end[1]))
        page.label(-250, end[1], net)
    if folder is not None:
        (folder / "two.sch").write_text(page.render())
    return check_sheet(read_sheet(page.render()), library(), probed)


def test_a_page_wired_within_its_group_passes():
    found = two_resistors(probed=("B",))
    print(f"{found.wires} wires, {found.labels} labels, {found.ports} ports, {found.devices} devices: {found.faults}")
    assert found.faults == []
    assert (found.devices, found.ports, found.groups) == (2, 2, 1)


def test_a_pin_that_carries_only_a_label_fails():
    found = two_resistors(joined="labels", probed=("B",))
    print(found.faults)
    assert "r1 pin M in chain carries only the label B" in found.faults
    assert "r2 pin P in chain carries only the label B" in found.faults


def test_a_label_on_a_net_inside_one_group_fails():
    found = two_resistors()
    print(found.faults)
    assert found.faults == ["the label B at (60, 50) names a net inside chain only"]


def test_pieces_of_one_net_joined_by_labels_fail():
    page = Page("split net")
    page.group("pair", -100, -100, 400, 200)
    first = page.device("res.sym", 0, 0, name="r1", value="1k", m="1")
    second = page.device("res.sym", 200, 0, name="r2", value="1k", m="1")
    for pins in (first, second):
        page.wire(pins["P"], (pins["P"][0], -60))
        page.label(pins["P"][0], -60, "A")
        page.wire(pins["M"], (pins["M"][0], 60))
        page.label(pins["M"][0], 60, "C")
    page.port("iopin", -300, -60, "A")
    page.port("iopin", -300, 60, "C")
    found = check_sheet(read_sheet(page.render()), library())
    print(found.faults)
    assert "A in pair is 2 pieces of wire joined only by labels" in found.faults
    assert "C in pair is 2 pieces of wire joined only by labels" in found.faults


def test_an_unwired_pin_a_device_outside_the_groups_and_a_short_fail():
    page = Page("faults")
    page.group("one", -100, -100, 100, 100)
    inside = page.device("res.sym", 0, 0, name="r1", value="1k", m="1")
    page.device("res.sym", 400, 0, name="r2", value="1k", m="1")
    page.wire(inside["P"], (0, -60))
    page.label(0, -60, "A")
    page.label(0, -60, "B")
    page.port("iopin", -300, 0, "A")
    page.port("iopin", -300, 60, "B")
    page.label(-300, 200, "A")
    found = check_sheet(read_sheet(page.render()), library())
    print(found.faults)
    assert "a wire joins the nets A and B" in found.faults
    assert "r1 pin M in one lies on no wire" in found.faults
    assert "r2 lies in no group box" in found.faults
    assert "the label A at (-300, 200) lies on no wire" in found.faults


def test_a_wire_end_on_another_wire_joins_it():
    # a tee: the branch ends in the middle of the first wire, as xschem joins them
    page = Page("tee")
    page.group("tee", -100, -100, 400, 200)
    first = page.device("res.sym", 0, 0, name="r1", value="1k", m="1")
    second = page.device("res.sym", 200, 0, name="r2", value="1k", m="1")
    page.wire(first["M"], (0, 80), (200, 80))
    page.wire(second["M"], (200, 80))
    page.wire((100, 80), (100, 140))
    page.label(100, 140, "C")
    page.wire(first["P"], (0, -60), (200, -60), second["P"])
    page.wire((100, -60), (100, -90))
    page.label(100, -90, "A")
    page.port("iopin", -300, -60, "A")
    page.port("iopin", -300, 60, "C")
    found = check_sheet(read_sheet(page.render()), library())
    print(found.faults)
    assert found.faults == []


@pytest.mark.parametrize("text, message", [
    ("C {res.sym} 0 0 0 0 {name=r1}\n", "version line"),
    ("v {xschem version=3.4.7 file_version=1.2}\nC {res.sym} 0 0 0 0 {name=r1\n", "never closed"),
    ("v {xschem version=3.4.7 file_version=1.2}\nQ {res.sym} 0 0 0 0 {name=r1}\n", "no xschem object"),
    ("v {xschem version=3.4.7 file_version=1.2}\nC {res.sym} 0 zero 0 0 {name=r1}\n", "not 4 numbers"),
    ("v {xschem version=3.4.7 file_version=1.2}\nN 0 0 10\n", "ends before its attributes"),
])
def test_a_garbled_page_fails(text, message):
    with pytest.raises(MinshuntError, match=message):
        read_sheet(text)


def test_a_missing_page_or_symbol_fails(tmp_path):
    with pytest.raises(MinshuntError, match="is missing"):
        check_page(tmp_path / "absent.sch", library())
    with pytest.raises(MinshuntError, match="absent.sym is in none of"):
        symbol_pins("absent.sym", library())
    (tmp_path / "bare.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n")
    with pytest.raises(MinshuntError, match="has no pins"):
        symbol_pins("bare.sym", [tmp_path])


def test_the_build_stops_on_a_page_with_faults(tmp_path):
    two_resistors(joined="labels", probed=("B",), folder=tmp_path)
    with pytest.raises(MinshuntError, match="two.sch is not drawn for a reader: r1 pin M in chain carries only the label B"):
        require_wired(tmp_path / "two.sch", library(), ("B",))
    two_resistors(probed=("B",), folder=tmp_path)
    assert require_wired(tmp_path / "two.sch", library(), ("B",)).faults == []
