"""minshunt command line"""

import argparse
import sys
from pathlib import Path

from minshunt.blocks import block
from minshunt.errors import MinshuntError
from minshunt.tables.grid import CORNERS


def _sizes(arguments):
    return arguments.sizes or f"designs/{arguments.block}/sizing.json"


def _size(arguments):
    import json
    from pathlib import Path

    from minshunt.tables.lookup import Tables

    sizing = block(arguments.block).sizing
    design = Path("designs") / arguments.block
    record = sizing(Path(arguments.limits or f"signoff/{arguments.block}.limits.toml"), design / "conditions.toml",
                    design / "choices.toml", Tables(arguments.tables))
    out = Path(arguments.out or design / "sizing.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"minshunt: wrote {out}")


def _tree():
    """The commit that a run was made on, and whether the tree had changes."""
    import subprocess

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return f"the tree of commit {head} with uncommitted changes" if changed else f"the tree of commit {head}"


def _report(arguments):
    from minshunt.spec import Spec

    module = block(arguments.block)
    report = getattr(module, "report", None)
    datasheet = getattr(module, "datasheet", None)
    if report is None:
        raise MinshuntError(f"block '{arguments.block}' has no report")
    design = f"designs/{arguments.block}"
    build = arguments.build or f"build/report/{arguments.block}"

    # Check the datasheet, or without one the predictions
    if arguments.check and datasheet is None:
        problems = report.check_predictions(f"{design}/predicted.md", f"{design}/sizing.json")
        for problem in problems:
            print(f"minshunt: {problem}")
        if problems:
            raise MinshuntError(f"{design}/predicted.md is missing or not that of the current {design}/sizing.json")
        print(f"minshunt: {design}/predicted.md was written from the current {design}/sizing.json")
        return
    if arguments.check:
        signed = datasheet.Report(datasheet.SIGNOFF)
        problems = datasheet.check_datasheet(f"{design}/datasheet.md", signed, Spec(datasheet.LIMITS))
        for problem in problems:
            print(f"minshunt: {problem}")
        if problems:
            raise MinshuntError(f"{design}/datasheet.md is not that of the sign-off run in {datasheet.SIGNOFF}")
        print(f"minshunt: {design}/datasheet.md agrees with {datasheet.SIGNOFF}/report.json (inputs {signed.digest()})")
        return
    if datasheet is None and arguments.only == "datasheet":
        raise MinshuntError(f"the {arguments.block} has no datasheet yet; its report writes {design}/predicted.md alone")

    tree = _tree()
    if arguments.only in (None, "predictions"):
        if datasheet is None:
            out, found = report.build_predictions(f"{design}/predicted.md", f"{build}/predictions", tree, jobs=arguments.jobs,
                                                  sizing=f"{design}/sizing.json")
        else:
            signed = datasheet.signed_off_report()
            found, breaks = report.run_report(f"{design}/sizing.json", f"{build}/predictions", jobs=arguments.jobs)
            out = report.write_report(found, breaks, f"{design}/predicted.md", tree, signed)
        for case in found:
            print(f"minshunt: {case.name} at {case.where}: predicted {case.predicted:.4g}, simulated {case.simulated:.4g} {case.unit}, "
                  f"{'within' if case.within else 'outside'}")
        print(f"minshunt: wrote {out}")
    if datasheet is not None and arguments.only in (None, "datasheet"):
        out, held = datasheet.build_datasheet(f"{design}/datasheet.md", f"{build}/curves", tree, jobs=arguments.jobs)
        for point in held:
            print(f"minshunt: {point.point} at {point.place.where}: curve {point.curve:.6g}, sign-off {point.signoff:.6g} {point.unit}")
        print(f"minshunt: wrote {out} and its plots")


def _draw(arguments):
    import importlib
    import shutil

    drawing = block(arguments.block).drawing
    design = f"designs/{arguments.block}"
    # the package's own name sizing is its sizing function, so the module is imported by its path
    conditions = importlib.import_module(f"minshunt.blocks.{arguments.block}.sizing").Conditions(f"{design}/conditions.toml")
    built = drawing.build_views(f"{design}/sizing.json", conditions, arguments.build, png=not arguments.no_png)
    for path, committed in built.items():
        print(f"minshunt: wrote {path}")
        if arguments.update:
            shutil.copyfile(path, committed)
            print(f"minshunt: copied it over {committed}")


def _check(arguments):
    if arguments.name == "centroid":
        _centroid(arguments)
    else:
        _guard_ring(arguments)


def _centroid(arguments):
    from minshunt.checks.centroid import check, measures

    sizes = block(arguments.block).load_sizes(_sizes(arguments))
    ratio = sizes.get("core", {}).get("ratio")
    if ratio is None:
        raise MinshuntError(f"the {arguments.block} has no pnp array to check")
    gds = arguments.gds or f"build/gds/{arguments.block}.gds"
    print(f"minshunt: pnp array of {gds}")
    for line in measures(check(gds, ratio)):
        print(f"minshunt: {line}")
    print("minshunt: centroid check passed")


def _guard_ring(arguments):
    from minshunt.checks.guard_ring import check

    limiter = block(arguments.block)
    if not hasattr(limiter, "guard_ring_plan"):
        raise MinshuntError(f"the {arguments.block} has no shunt with guard rings to check")
    plan = limiter.guard_ring_plan(limiter.load_sizes(_sizes(arguments)))
    gds = arguments.gds or f"build/gds/{arguments.block}.gds"
    diffusion, gates, substrate, well = check(gds, plan)
    length = sum(max(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()) / 1000
    print(f"minshunt: guard ring of {gds}: shunt diffusion of {diffusion.area() * 1e-6:.1f} um2 under {gates.count()} gates "
          f"{plan.gate_length} nm long and {length:g} um wide in all")
    print(f"minshunt: p+ tap ring on {substrate.net}: {substrate.width} nm wide (planned {plan.ring_width}), "
          f"{substrate.space} nm from the diffusion (planned {plan.diffusion_space}), enclosing {substrate.hole_area:.1f} um2")
    print(f"minshunt: n+ tap ring on {well.net}: {well.width} nm wide (planned {plan.ring_width}), "
          f"{well.space} nm from the p+ ring (planned {plan.ring_gap}), enclosing {well.hole_area:.1f} um2")
    print("minshunt: guard ring check passed")


def _views(arguments):
    import shutil

    built = block(arguments.block).views.build_views(arguments.build, jobs=arguments.jobs)
    for kind, path in built.items():
        print(f"minshunt: wrote {path}")
        if arguments.update and kind in ("lef", "va"):
            committed = f"designs/{arguments.block}/{arguments.block}.{kind}"
            shutil.copyfile(path, committed)
            print(f"minshunt: copied it over {committed}")


def _tempco(arguments):
    path = block(arguments.block).tempco.build_tempco(arguments.out or f"designs/{arguments.block}/tempco.md", _tree(),
                                                       folder=f"{arguments.build}/tempco/{arguments.block}", jobs=arguments.jobs)
    print(f"minshunt: wrote {path}")


def _crossings(arguments):
    from minshunt.blocks.limiter.sizing import Conditions

    crossings = block(arguments.block).crossings
    ceiling = Conditions(f"designs/{arguments.block}/conditions.toml").ceiling
    scratch, results = crossings.run_crossings(f"signoff/{arguments.block}.toml", f"{arguments.build}/crossings/{arguments.block}",
                                               ceiling, jobs=arguments.jobs)
    path, misses = crossings.write_crossings(results, f"signoff/{arguments.block}.limits.toml",
                                             arguments.out or f"doc/{arguments.block}_crossings.rst", ceiling, _tree())
    print(f"minshunt: ran {len(results)} cases from {scratch}")
    for case, text in misses:
        print(f"minshunt: {case.key} misses {text}")
    print(f"minshunt: wrote {path}")


def _ceiling(arguments):
    ceiling = block(arguments.block).ceiling
    folder = Path(arguments.build) / "ceiling" / arguments.block
    runs, chosen, deviations = ceiling.study(f"signoff/{arguments.block}.toml", f"signoff/{arguments.block}.limits.toml",
                                             arguments.signoff or f"build/signoff/{arguments.block}", folder / "runs", jobs=arguments.jobs)
    lines = [f"Time-step ceiling of the {arguments.block}'s transients, run by minshunt ceiling {arguments.block} on {_tree()}", ""]
    lines += ceiling.table(runs, chosen, deviations)
    (folder / "study.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"minshunt: wrote {folder / 'study.md'}")


def _netlist(arguments):
    from minshunt.netlist import write_netlist

    path = write_netlist(block(arguments.block), _sizes(arguments), arguments.out or f"build/netlist/{arguments.block}.template.spice")
    print(f"minshunt: wrote {path}")


def _layout(arguments):
    from minshunt.layout import build_layout

    path = build_layout(block(arguments.block), _sizes(arguments), arguments.build)
    print(f"minshunt: wrote {path}")


def _tables(arguments):
    from minshunt.tables.build import build_tables

    path = build_tables(arguments.out, tuple(arguments.corners), jobs=arguments.jobs)
    print(f"minshunt: wrote {path}")


def _plot(arguments):
    from minshunt.tables.lookup import Tables
    from minshunt.tables.plot import plot_tables

    for path in plot_tables(Tables(arguments.tables), arguments.corner, arguments.temperature, arguments.vds, arguments.vsb, arguments.out):
        print(f"minshunt: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="minshunt", description="Sized SKY130 supply-protection blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the block from its specification, conditions, choices and the tables")
    size.add_argument("block")
    size.add_argument("--limits", help="limits file, signoff/BLOCK.limits.toml unless given")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--out", help="sizing file, designs/BLOCK/sizing.json unless given")
    size.set_defaults(run=_size)

    report = commands.add_parser("report", help="write the predictions against simulation and, after sign-off, the datasheet")
    report.add_argument("block")
    report.add_argument("--build", help="folder for the runs, build/report/BLOCK unless given")
    report.add_argument("--only", choices=("predictions", "datasheet"), help="write one of the two")
    report.add_argument("--check", action="store_true",
                        help="check the committed datasheet against the sign-off report, or for a block without one, "
                             "the predictions against the sizing, and run nothing")
    report.add_argument("--jobs", type=int, default=2)
    report.set_defaults(run=_report)

    draw = commands.add_parser("draw", help="draw the schematic, symbol and bench schematics and netlist them with xschem")
    draw.add_argument("block")
    draw.add_argument("--build", default="build")
    draw.add_argument("--no-png", action="store_true", help="leave out the PNG of the schematic, which needs xvfb-run")
    draw.add_argument("--update", action="store_true", help="copy each view over its committed copy")
    draw.set_defaults(run=_draw)

    check = commands.add_parser("check", help="run a project check on the block's layout")
    check.add_argument("name", choices=["guard-ring", "centroid"])
    check.add_argument("block")
    check.add_argument("--gds", help="layout, build/gds/BLOCK.gds unless given")
    check.add_argument("--sizes", help="sizing file, designs/BLOCK/sizing.json unless given")
    check.set_defaults(run=_check)

    views = commands.add_parser("views", help="write the LEF from the layout and the Verilog-A model fitted to ngspice runs")
    views.add_argument("block")
    views.add_argument("--build", default="build")
    views.add_argument("--jobs", type=int, default=2)
    views.add_argument("--update", action="store_true", help="copy the LEF and the Verilog-A source over their committed copies")
    views.set_defaults(run=_views)

    tempco = commands.add_parser("tempco", help="run the schematic with and without the res_xhigh_po card's temperature coefficients")
    tempco.add_argument("block")
    tempco.add_argument("--build", default="build")
    tempco.add_argument("--out", help="report file, designs/BLOCK/tempco.md unless given")
    tempco.add_argument("--jobs", type=int, default=2)
    tempco.set_defaults(run=_tempco)

    crossings = commands.add_parser("crossings", help="run the benches at the crossings of the specification's ranges")
    crossings.add_argument("block")
    crossings.add_argument("--build", default="build")
    crossings.add_argument("--out", help="report file, doc/BLOCK_crossings.rst unless given")
    crossings.add_argument("--jobs", type=int, default=2)
    crossings.set_defaults(run=_crossings)

    ceiling = commands.add_parser("ceiling", help="run the transient benches at each time-step ceiling and choose the largest that moves no figure")
    ceiling.add_argument("block")
    ceiling.add_argument("--signoff", help="the sign-off run whose worst places are studied, build/signoff/BLOCK unless given")
    ceiling.add_argument("--build", default="build")
    ceiling.add_argument("--jobs", type=int, default=2)
    ceiling.set_defaults(run=_ceiling)

    netlist = commands.add_parser("netlist", help="write the block's SPICE netlist from its sizes")
    netlist.add_argument("block")
    netlist.add_argument("--sizes", help="sizing file, designs/BLOCK/sizing.json unless given")
    netlist.add_argument("--out", help="netlist file, build/netlist/BLOCK.template.spice unless given")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="generate the block's devices in Magic and assemble its GDS")
    layout.add_argument("block")
    layout.add_argument("--sizes", help="sizing file, designs/BLOCK/sizing.json unless given")
    layout.add_argument("--build", default="build")
    layout.set_defaults(run=_layout)

    tables = commands.add_parser("tables", help="run ngspice at each process corner and write the gm/ID tables")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--corners", nargs="+", default=list(CORNERS), help="process corners, tt ss ff unless given")
    tables.add_argument("--jobs", type=int, help="corners run side by side, one a corner unless given")
    tables.set_defaults(run=_tables)

    plot = commands.add_parser("plot", help="plot current density and gm/gds against gm/ID from the tables")
    plot.add_argument("--tables", default="build/tables")
    plot.add_argument("--corner", default="tt")
    plot.add_argument("--temperature", type=float, default=27.0, help="a table temperature in C")
    plot.add_argument("--vds", type=float, default=1.5)
    plot.add_argument("--vsb", type=float, default=0.0)
    plot.add_argument("--out", default="build/tables/plots")
    plot.set_defaults(run=_plot)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MinshuntError as error:
        print(f"minshunt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
