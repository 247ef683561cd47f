"""Limiter layout tests"""

from pathlib import Path

import klayout.db as db
import pytest

from minshunt.errors import MinshuntError
from minshunt.limiter.layout import build_layout

SIZES = Path(__file__).resolve().parents[1] / "designs" / "limiter" / "sizes.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    print(f"building the limiter layout in {build}")
    return build_layout(SIZES, build)


def test_top_cell(built):
    print(f"reading {built}")
    layout = db.Layout()
    layout.read(str(built))
    assert built.name == "limiter.gds"
    assert [cell.name for cell in layout.top_cells()] == ["limiter"]


def test_port_labels(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("limiter")
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            print(f"label {shape.text_string} on {info.layer}/{info.datatype}")
            assert 67 <= info.layer <= 72 and info.datatype in (5, 16)
            labels.add(shape.text_string)
    assert labels == {"VREC", "VREF", "VSS"}


def test_kit_root_without_the_kit(tmp_path, monkeypatch):
    print("building the layout with PDK_ROOT on an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MinshuntError, match="sky130A is missing"):
        build_layout(SIZES, tmp_path / "build")
