"""Bandgap layout tests"""

import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from minshunt.blocks import bandgap
from minshunt.blocks.bandgap.floorplan import PROBED, Link, chain_links, layout_devices, main_row, tail_row, units
from minshunt.errors import MinshuntError
from minshunt.layout import build_layout
from minshunt.layout.channels import DROP_PAD, DROP_SPACE, Channel, Drops, order_tracks
from minshunt.layout.magic import generator_cells
from minshunt.layout.sheet import Sheet
from minshunt.netlist import Device

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "bandgap" / "sizing.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    print(f"building the bandgap layout in {build}")
    return build_layout(bandgap, SIZES, build)


@pytest.fixture(scope="module")
def top(built):
    layout = db.Layout()
    layout.read(str(built))
    return layout, layout.top_cells()


def test_top_cell(top):
    layout, tops = top
    assert [cell.name for cell in tops] == ["bandgap"]


def test_ports_on_metal_and_probed_nets_named(top):
    layout, tops = top
    labels, pins = set(), 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in tops[0].shapes(index).each(db.Shapes.STexts):
            print(f"label {shape.text_string} on {info.layer}/{info.datatype}")
            assert 67 <= info.layer <= 72 and info.datatype == 5
            labels.add(shape.text_string)
        if info.datatype == 16:
            pins += tops[0].shapes(index).size()
    assert labels == set(bandgap.PORTS) | set(PROBED)
    assert pins == len(bandgap.PORTS)


def test_one_instance_a_device(top):
    layout, tops = top
    devices = layout_devices(bandgap.devices(bandgap.load_sizes(SIZES)))
    _, used = generator_cells(bandgap.NAME, devices, bandgap.GENERATOR_OPTIONS)
    expected = Counter(used.values())

    # The resistor rows hold four dummies and the pnp array its ring of 24
    placed = Counter(instance.cell.name for instance in tops[0].each_inst())
    resistors = {name for name in expected if "res_" in name}
    pnp = next(name for name in expected if "pnp" in name)
    expected[pnp] += 24
    for name in resistors:
        expected[name] += 2
    print(f"placed {sum(placed.values())} instances of {len(placed)} cells")
    assert placed == expected


def test_area_against_the_prediction(built):
    layout = db.Layout()
    layout.read(str(built))
    box = layout.top_cells()[0].dbbox()
    drawn = box.width() * box.height()
    predicted = json.loads(SIZES.read_text())["area"]["total"]
    print(f"layout {box.width():.1f} x {box.height():.1f} um = {drawn:,.0f} um2, predicted {predicted:,.0f} um2 ({predicted / drawn:.3f})")
    assert abs(predicted / drawn - 1) < 0.2


def test_units_of_a_matched_device():
    device = Device("MP1", "sky130_fd_pr__pfet_g5v0d10v5", ("X0", "A", "T", "T"), {"W": 400.0, "L": 8.0, "nf": 40})
    parts = units(device, 4)
    print([part.card() for part in parts])
    assert [part.name for part in parts] == ["MP1_1", "MP1_2", "MP1_3", "MP1_4"]
    assert all(part.params == {"W": 100.0, "L": 8.0, "nf": 10} for part in parts)
    assert units(Device("MN3", "m", ("D", "G", "S", "B"), {"W": 10.0, "L": 8.0, "nf": 2}), 2)[0].params == {"W": 5.0, "L": 8.0}


def test_units_that_do_not_divide_fail():
    with pytest.raises(MinshuntError, match="39 fingers"):
        units(Device("MP1", "m", ("D", "G", "S", "B"), {"W": 390.0, "L": 8.0, "nf": 39}), 4)


def _centre(order, prefix):
    places = [index for index, name in enumerate(order) if name.startswith(prefix + "_")]
    return sum(places) / len(places)


def test_main_row_shares_one_centre():
    order = main_row(58, 8)
    middle = (len(order) - 1) / 2
    print(f"{len(order)} segments, centres {_centre(order, 'R2A')}, {_centre(order, 'R2B')}, {_centre(order, 'R1')} about {middle}")
    assert order[0] == "RD_1" and order[-1] == "RD_2"
    assert _centre(order, "R2A") == _centre(order, "R2B") == _centre(order, "R1") == middle
    assert tail_row(11, 1) == ["RD_3"] + [f"RT_{index}" for index in range(1, 12)] + ["RK_1", "RD_4"]


def test_links_move_out_where_they_overlap():
    order = ["A1", "B1", "A2", "B2"]
    links = chain_links(order, {"A": ["A1", "A2"], "B": ["B1", "B2"]})
    print([(link.first, link.second, link.side, link.layer) for link in links])
    assert [link.layer for link in links] == ["met2", "outer"]

    # A third overlapping link on the same side has nowhere left to go
    order = ["A1", "B1", "C1", "A2", "B2", "C2"]
    with pytest.raises(MinshuntError, match="overlaps another at both levels"):
        chain_links(order, {"A": ["A1", "A2"], "B": ["B1", "B2"], "C": ["C1", "C2"]})


def test_neighbours_link_on_the_first_metal():
    links = chain_links(["A1", "A2", "A3"], {"A": ["A1", "A2", "A3"]})
    assert links == [Link("A", "A1", "A2", "bottom", "met1"), Link("A", "A2", "A3", "top", "met1")]


@pytest.mark.parametrize("layer", ["met2", "met4"])
def test_drops_of_other_nets_keep_their_space(layer):
    reach = DROP_PAD[layer] + DROP_SPACE[layer]
    drops = Drops(Sheet("probe"))
    drops.add(layer, "X", 0, 0, 5000, 300)

    # Just far enough apart, and a net's own drops may meet
    drops.add(layer, "Y", reach, 0, 5000, 300)
    drops.add(layer, "X", -100, 0, 5000, 300)
    with pytest.raises(MinshuntError, match="meets one of"):
        drops.add(layer, "Z", 2 * reach - 5, 2000, 3000, 300)

    # Drops in one column that end a reach apart in y do not meet
    drops.add(layer, "Z", 2 * reach, 0, 1000, 300)
    drops.add(layer, "W", 2 * reach, 1000 + reach, 3000, 300)


def test_track_order_puts_shared_nets_between():
    order = order_tracks(["A", "B", "C"], ["C", "D", "B"])
    print(order)
    assert order == ["A", "B", "C", "D"]
    assert order_tracks(["C", "A"], ["D", "C"], apart=[(("A", "C"), "VSS")]) == ["A", "VSS#1", "C", "D"]
    channel = Channel("probe", 1000, order)
    assert channel.y("A") < channel.y("B") < channel.y("D")
    with pytest.raises(MinshuntError, match="no track for E"):
        channel.y("E")
