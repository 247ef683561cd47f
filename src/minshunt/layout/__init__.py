"""Block layout from generated device cells"""

from pathlib import Path

from minshunt.layout.magic import generator_cells, run_magic
from minshunt.layout.reader import read_cell
from minshunt.layout.sheet import Sheet


def build_layout(block, sizes_path, build_dir):
    """Generate a block's device cells, place and wire them, and write build_dir/gds/NAME.gds."""
    devices = block.devices(block.load_sizes(sizes_path))
    if hasattr(block, "layout_devices"):
        devices = block.layout_devices(devices)
    build = Path(build_dir)
    cells, used = generator_cells(block.NAME, devices, block.GENERATOR_OPTIONS)
    paths = run_magic(cells, build / "layout" / block.NAME)

    # Read each generated cell once, shared by every device of its parameter set
    sheet = Sheet(block.NAME)
    read = {cell.name: read_cell(sheet, cell.name, paths[cell.name], cell.model) for cell in cells}
    placed = {device.name: read[used[device.name]] for device in devices}

    print(f"minshunt: placing and wiring the {block.NAME}")
    block.floorplan(sheet, placed, {device.name: device for device in devices})
    target = build / "gds" / f"{block.NAME}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    sheet.write(target)
    box = sheet.top.dbbox()
    print(f"minshunt: {block.NAME} is {box.width():.1f} x {box.height():.1f} um ({box.width() * box.height():,.0f} um2)")
    return target
