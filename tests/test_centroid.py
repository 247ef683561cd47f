"""Common-centroid check of the pnp array"""

from pathlib import Path

import klayout.db as db
import pytest

from minshunt.blocks import bandgap
from minshunt.checks.centroid import CentroidError, _lines, check, measures, sort_emitters
from minshunt.kit import devices as kit
from minshunt.kit.layers import GRID, LAYERS
from minshunt.layout import build_layout
from minshunt.layout.magic import generator_cells, run_magic
from minshunt.layout.reader import read_cell
from minshunt.layout.sheet import Sheet
from minshunt.netlist import Device

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/bandgap/sizing.json"
RATIO = bandgap.load_sizes(SIZES)["core"]["ratio"]
PITCH = 6440
SIDE = 7
MIDDLE = SIDE // 2


def clean_kinds():
    """Q1 in the middle, the ratio devices around it in the inner 5 x 5 and a ring of dummies outside."""
    kinds = {}
    for column in range(SIDE):
        for row in range(SIDE):
            inner = max(abs(column - MIDDLE), abs(row - MIDDLE))
            kinds[column, row] = "single" if inner == 0 else "ratio" if inner < MIDDLE else "dummy"
    return kinds


@pytest.fixture(scope="module")
def pnp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp")
    device = Device("Q", kit.PNP_LARGE, ("C", "B", "E"), {})
    cells, used = generator_cells("centroid", [device])
    print(f"generating {used['Q']} in {folder}")
    path = run_magic(cells, folder)[used["Q"]]
    return path, read_cell(Sheet("probe"), used["Q"], path, kit.PNP_LARGE).parts


def _box(layout, cell, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def _square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


def build_array(folder, pnp, kinds, shift=(0, 0), bare=False, extra_top=False):
    """Write a 7 x 7 array of the generated pnp: each cell's met1 stub ties its base to its collector ring (and a
    dummy's emitter to both), met2 joins the ratio emitters, and Q1 has its own met1 and met2."""
    path, parts = pnp
    layout = db.Layout()
    layout.read(str(path))
    device = layout.top_cells()[0]
    device.flatten(-1, True)
    if bare:
        device.shapes(layout.layer(*LAYERS["diff"])).clear()
    top = layout.create_cell("array")
    emitter, base, collector = parts["emitter"], parts["base"], parts["collector"]
    centre = emitter.center()

    # Place the cells and their stubs
    for (column, row), kind in kinds.items():
        dx, dy = shift if kind == "single" else (0, 0)
        x, y = column * PITCH + dx, row * PITCH + dy
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
        right = emitter.left + 200 if kind == "dummy" else base.left + 325
        _box(layout, top, "met1", db.Box(x + collector.left + 105, y + centre.y - 200, x + right, y + centre.y + 200))
        for contact in (collector.left + 250, base.left + 180):
            _box(layout, top, "mcon", _square(x + contact, y + centre.y, 85))
        if kind in ("ratio", "single"):
            _box(layout, top, "via1", _square(x + centre.x, y + centre.y, 75))
        if kind == "single":
            _box(layout, top, "met2", _square(x + centre.x, y + centre.y, 1000))

    # Join the ratio emitters with a met2 stripe on each row, split around Q1, and a spine at each side
    ratios = [place for place, kind in kinds.items() if kind == "ratio"]
    single = [place for place, kind in kinds.items() if kind == "single"]
    low, high = min(column for column, _ in ratios), max(column for column, _ in ratios)
    rows = sorted({row for _, row in ratios})
    for row in rows:
        spans = [(low, high)]
        for column, single_row in single:
            if single_row == row:
                spans = [(low, column - 1), (column + 1, high)]
        y = row * PITCH + centre.y
        for first, last in spans:
            _box(layout, top, "met2", db.Box(first * PITCH + centre.x - 500, y - 500, last * PITCH + centre.x + 500, y + 500))
    for column in (low, high):
        x = column * PITCH + centre.x
        _box(layout, top, "met2", db.Box(x - 500, rows[0] * PITCH + centre.y - 500, x + 500, rows[-1] * PITCH + centre.y + 500))

    # Add a stray second top cell when asked
    if extra_top:
        layout.create_cell("stray").shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 500, 500))
    target = folder / "array.gds"
    layout.write(str(target))
    return target


def _run(path, ratio=RATIO):
    array = check(path, ratio)
    for line in measures(array):
        print(f"  {line}")
    return array


def _fails(path, message, ratio=RATIO):
    with pytest.raises(CentroidError) as caught:
        check(path, ratio)
    print(f"  {caught.value}")
    assert message in str(caught.value)


def test_clean_array_passes(tmp_path, pnp):
    print("checking the clean 7 x 7 array")
    array = _run(build_array(tmp_path, pnp, clean_kinds()))
    assert array.ratio == RATIO and array.dummies == 24 and array.ring == 24
    assert array.pitch == (PITCH, PITCH) and (array.columns, array.rows) == (SIDE, SIDE)
    assert array.offset == (0, 0) and array.centroid == array.single


def test_moved_ratio_device_fails(tmp_path, pnp):
    print("moving the ratio device left of Q1's column out by one pitch into the dummy ring")
    kinds = clean_kinds()
    kinds[1, MIDDLE], kinds[0, MIDDLE] = "dummy", "ratio"
    _fails(build_array(tmp_path, pnp, kinds), f"centroid lies {PITCH / RATIO:.1f} nm in x from the single device's centre")


def test_deleted_dummy_fails(tmp_path, pnp):
    print("deleting the dummy left of Q1's row")
    kinds = clean_kinds()
    del kinds[0, MIDDLE]
    _fails(build_array(tmp_path, pnp, kinds), "the dummy ring is open at 1 of its 24 places: (3.350, 22.670) um")


def test_unwired_ratio_device_fails(tmp_path, pnp):
    print("leaving one ratio device's emitter unwired, so that it sits alone on a net")
    kinds = clean_kinds()
    kinds[1, 1] = "open"
    _fails(build_array(tmp_path, pnp, kinds), "found 25 emitters off the substrate tap on nets of 23, 1 and 1")


def test_wrong_ratio_fails(tmp_path, pnp):
    print("checking the array of 24 against a ratio of 8")
    _fails(build_array(tmp_path, pnp, clean_kinds()), "where one net of 8 ratio emitters", ratio=8)


def test_no_pnp_fails(tmp_path, pnp):
    print("checking an array with its emitters deleted")
    _fails(build_array(tmp_path, pnp, clean_kinds(), bare=True), "no W3p40L3p40 emitter")
    limiter = ROOT / "build/gds/limiter.gds"
    if limiter.is_file():
        print(f"checking {limiter}")
        _fails(limiter, "no W3p40L3p40 emitter")


def test_unreadable_layouts_fail(tmp_path, pnp):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\x00\x01" * 10)
    print("checking a garbled file, a missing one and one with two top cells")
    _fails(garbled, "can't be read")
    _fails(tmp_path / "none.gds", "is missing")
    _fails(build_array(tmp_path, pnp, clean_kinds(), extra_top=True), "has 2 top cells, not one")


@pytest.mark.parametrize("shift, message", [
    ((GRID, 0), None),
    ((0, -GRID), None),
    ((2 * GRID, 0), f"lies {2 * GRID:.1f} nm in x from"),
    ((0, -2 * GRID), f"lies {2 * GRID:.1f} nm in y from"),
    ((GRID, 2 * GRID), f"lies {2 * GRID:.1f} nm in y from"),
    ((2 * GRID, GRID), f"lies {2 * GRID:.1f} nm in x from"),
    ((2 * GRID, -2 * GRID), f"lies {2 * GRID:.1f} nm in x and {2 * GRID:.1f} nm in y from"),
])
def test_centroid_limit(tmp_path, pnp, shift, message):
    print(f"moving Q1 by {shift} nm")
    path = build_array(tmp_path, pnp, clean_kinds(), shift=shift)
    if message is None:
        array = _run(path)
        assert array.offset == (-shift[0], -shift[1])
    else:
        _fails(path, message)


@pytest.mark.parametrize("values", [[0, PITCH, 3 * PITCH], [0, 2 * PITCH, 3 * PITCH]])
def test_pitch_is_the_least_space(values):
    pitch, first, index, lines = _lines(values)
    print(f"lines at {values}: pitch {pitch}, indices {[index[value] for value in values]}")
    assert pitch == PITCH and first == 0 and lines == 3
    assert [index[value] for value in values] == [value // PITCH for value in values]


class Nets:
    def __init__(self, nets):
        self.nets = nets

    def net(self, box):
        return self.nets[box.left], False


@pytest.mark.parametrize("order", ["ratio net first", "single first"])
def test_ratio_net_is_the_larger(order):
    nets = ["ratio"] * 3 + ["single"]
    if order == "single first":
        nets.reverse()
    boxes = [db.Box(index, 0, index + 1, 1) for index in range(len(nets))]
    ratios, single, dummies = sort_emitters(boxes, Nets(nets), 3)
    print(f"{order}: ratio emitters at {[box.left for box in ratios]}, single at {single.left}")
    assert [nets[box.left] for box in ratios] == ["ratio"] * 3 and nets[single.left] == "single" and not dummies


def test_line_place_is_the_median():
    values = [1000, 1000 + 2 * GRID, 1000, 1000 + PITCH, 1000 + PITCH]
    pitch, first, index, lines = _lines(values)
    print(f"lines at {values}: pitch {pitch}, first at {first}")
    assert (pitch, first, lines) == (PITCH, 1000, 2)


def test_check_command_reports_what_it_measured(tmp_path, pnp, capsys):
    from minshunt import cli

    path = build_array(tmp_path, pnp, clean_kinds())
    assert cli.main(["check", "centroid", "bandgap", "--gds", str(path), "--sizes", str(SIZES)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "24 ratio devices on one net" in out and "+0.0 nm in x" in out and "centroid check passed" in out


# Keep the real layout last, because it runs Magic on every bandgap device
def test_bandgap_layout(tmp_path):
    if not callable(getattr(bandgap, "floorplan", None)):
        pytest.skip("the bandgap has no floorplan yet")
    print(f"building the bandgap layout in {tmp_path}")
    array = _run(build_layout(bandgap, SIZES, tmp_path))
    assert array.ratio == RATIO and array.ring == array.dummies == 24
