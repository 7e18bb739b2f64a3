# ----------------------------------------------------------------------------
# cli.py    fenland-sizer command line
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from fenland_sizer import kit, pending


def tables_command(args):
    from fenland_sizer import lookup, tables

    process_kit = kit.Kit(args.kit)
    grid = tables.Grid.from_toml(args.grid) if args.grid else tables.Grid()
    tables.build(process_kit, grid, args.out, args.jobs)
    device_tables = lookup.Tables(args.out, process_kit.name)
    tables.summary(device_tables, grid)
    tables.accuracy_report(process_kit, device_tables, grid.devices)
    return 0


def pelgrom_command(args):
    from fenland_sizer import pelgrom

    pelgrom.build(kit.Kit(args.kit), output=args.out, jobs=args.jobs)
    return 0


def plots_command(args):
    from fenland_sizer import lookup, pelgrom, plots

    device_tables = lookup.Tables(args.tables)
    devices = list(kit.DEVICES)
    result = pelgrom.load(args.pelgrom)
    written = plots.gmid(device_tables, devices, args.out)
    written.append(plots.pelgrom(result, args.out))
    if args.docs:
        written.append(plots.gmid_overview(device_tables, devices, args.docs))
        written.append(plots.pelgrom(result, args.docs))
    for path in written:
        print(f"plots: wrote {path}")
    return 0


def stages_command(args):
    from fenland_sizer import lookup, shifter

    device_tables = lookup.Tables(args.tables)
    operating = shifter.Operating.from_limits(args.limits)
    latch = shifter.Latch.from_sizing(args.sizing)
    results = shifter.windows(device_tables, latch, operating)
    shifter.report(results)
    chosen = shifter.choose(results)
    if chosen.open:
        print(f"stages: {chosen.stages} of {chosen.shifter}")
    else:
        print(f"stages: no window; nearest is {chosen.shifter}, closed by {chosen.closed_by}")
    print()
    shifter.check(device_tables, latch, operating, kit.Kit(args.kit))
    return 0


def predict_command(args):
    from fenland_sizer import comparator, lookup, pelgrom, predict, specification

    device_tables = lookup.Tables(args.tables)
    coefficients = pelgrom.load(args.pelgrom)
    spec = specification.load(args.spec, args.limits)
    cell = comparator.Cell.from_sizing(args.sizing)
    passed = predict.run(device_tables, coefficients, cell, spec, kit.Kit(args.kit), args.sizing, args.gds,
                         jobs=args.jobs)
    return 0 if passed else 1


def size_command(args):
    from fenland_sizer import sizer, specification

    spec = specification.load(args.spec, args.limits, args.signoff)
    sizer.run(args.tables, args.pelgrom, spec, args.spec, args.out, jobs=args.jobs)
    return 0


def tradeoff_command(args):
    from fenland_sizer import specification, tradeoff

    spec = specification.load(args.spec, args.limits, args.signoff)
    tradeoff.run(args.tables, args.pelgrom, spec, docs=args.docs, jobs=args.jobs)
    return 0


def schematic_command(args):
    from fenland_sizer import schematic

    written = schematic.write_cell(args.sizing, args.signoff, args.out, "fenland-sizer schematic (make schematic)")
    for path in written:
        print(f"schematic: wrote {path}")
    return 0


def benches_command(args):
    from fenland_sizer import schematic, specification

    spec = specification.load(args.spec, args.limits, args.signoff)
    for path in schematic.write_benches(spec, args.out, "fenland-sizer benches (make benches)"):
        print(f"benches: wrote {path}")
    return 0


def netlist_command(args):
    from fenland_sizer import schematic, specification

    cell = None
    if args.cell:
        cell = (args.cell, specification.cell_ports(args.signoff, args.cell))
    schematic.export(args.schematic, args.out, cell, args.rcfile)
    print(f"netlist: xschem wrote {args.out}")
    if args.sizing:
        differences = schematic.netlist_against_sizing(schematic.read_sizing(args.sizing), args.out.read_text())
        for line in differences:
            print(f"netlist: {line}")
        if differences:
            print(f"netlist: {args.out} differs from {args.sizing}; run make schematic", file=sys.stderr)
            return 1
        print(f"netlist: every device of {args.sizing} is in it with its w, l and ng")
    return 0


def lef_command(args):
    from fenland_sizer import lef

    path = lef.write(args.gds, args.out)
    print(f"lef: wrote {path}")
    return 0


def model_command(args):
    from fenland_sizer import comparator, model, specification

    spec = specification.load(args.spec, args.limits)
    cell = comparator.Cell.from_sizing(args.sizing)
    params = model.parameters(model.read_values(args.values), spec, cell)
    path = model.write(params, args.out, "fenland-sizer model (make model-source)", args.source or str(args.values))
    print(f"model: wrote {path}")
    return 0


def model_compile_command(args):
    from fenland_sizer import model

    print(f"model: openvaf wrote {model.compile_model(args.model, args.osdi)}")
    return 0


def model_check_command(args):
    from fenland_sizer import model, specification

    if not args.osdi.is_file():
        raise model.ModelError(f"no compiled model {args.osdi}; make model compiles it")
    spec = specification.load(args.spec, args.limits)
    failures = model.compare(kit.Kit(args.kit), spec, args.netlist, args.osdi, args.work)
    return 0 if not failures else 1


def datasheet_command(args):
    from fenland_sizer import datasheet, specification

    spec = specification.load(args.spec, args.limits, args.signoff)
    run = datasheet.read(args.run, spec, args.signoff)
    fresh = datasheet.blocks(run, spec, args.run_name)
    path = datasheet.write_fresh(fresh, args.work)
    print(f"datasheet: wrote {path} from {args.run}")
    if args.check:
        differences = datasheet.differences(args.doc, fresh, args.plots)
        for line in differences:
            print(f"datasheet: {line}")
        if differences:
            print(f"datasheet: FAIL, {args.doc} differs from a fresh generation; run make datasheet", file=sys.stderr)
            return 1
        print(f"datasheet: PASS, every generated block of {args.doc} equals a fresh one")
        return 0
    for plot in datasheet.plots(run, kit.Kit(args.kit), args.plots, args.work):
        print(f"datasheet: wrote {plot}, {plot.stat().st_size} bytes")
    print(f"datasheet: wrote the generated blocks of {datasheet.fill(args.doc, fresh)}")
    return 0


def noise_command(args):
    from fenland_sizer import noise, specification

    spec = specification.load(args.spec, args.limits)
    process_kit = kit.Kit(args.kit)
    start = time.monotonic()
    if args.corner == "all":
        if args.command == "count":
            print("fenland-sizer count: give one corner; 'all' is for the noise alone", file=sys.stderr)
            return 1
        tasks = [(corner.name, corner.name, noise.corner_run,
                  (process_kit, spec, corner.process, corner.temp, args.netlist, noise.VREF)) for corner in spec.corners]
        results = kit.run_all("noise", tasks, args.work / "noise")
        print(f"noise: every corner on {args.netlist}, {time.monotonic() - start:.1f} s")
        print(f"noise: {'corner':8s} {'total':>7s} {'thermal':>8s} {'flicker':>8s} {'band':>7s} {'coverage':>9s}")
        print(f"noise: {'':8s} {'mV':>7s} {'mV':>8s} {'mV':>8s} {'kHz':>7s} {'':>9s}")
        for corner in spec.corners:
            figure = results[corner.name]
            print(f"noise: {corner.name:8s} {figure.total * 1e3:7.4f} {figure.thermal * 1e3:8.4f} "
                  f"{figure.flicker * 1e3:8.4f} {figure.band * 1e-3:7.2f} {figure.coverage:9.3f}")
        name, value = noise.largest_corner({name: figure.total for name, figure in results.items()})
        print(f"noise: largest {value * 1e3:.4f} mV at {name}")
        return 0
    figure = noise.simulate(process_kit, spec, args.corner, args.temp, args.work / "noise", args.netlist)
    print(f"noise: {args.corner} {args.temp:g} C on {args.netlist}, {time.monotonic() - start:.1f} s")
    noise.report(figure, sources=6)
    if args.command == "noise":
        return 0
    passed, _ = noise.count_check(process_kit, spec, args.corner, args.temp, figure, args.work / "count",
                                  args.netlist)
    print(f"count: {time.monotonic() - start:.1f} s in all")
    return 0 if passed else 1


def versions_command(args):
    from fenland_sizer import versions

    versions.run()
    return 0


INPUTS = {"spec": Path("specs/comparator.toml"), "limits": Path("signoff/comparator.limits.toml"),
          "sizing": Path("sizing/comparator.toml")}


def design_inputs(parser, *names):
    """The usual --spec, --limits and --sizing options."""
    for name in names:
        parser.add_argument(f"--{name}", type=Path, default=INPUTS[name])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fenland-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("pending-check",
                                help="fail when a met row stands in the pending list")
    check.add_argument("met")
    check.add_argument("pending")

    sweep = commands.add_parser("tables", help="sweep every device at every corner into gm/ID tables")
    sweep.add_argument("--kit", default=kit.KIT)
    sweep.add_argument("--grid", type=Path, help="grid file in place of the fixed grid (test tables)")
    sweep.add_argument("--out", type=Path, default=Path("build/tables"))
    sweep.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")

    mismatch = commands.add_parser("pelgrom", help="fit Pelgrom coefficients to the kit's mismatch models")
    mismatch.add_argument("--kit", default=kit.KIT)
    mismatch.add_argument("--out", type=Path, default=Path("build/tables/pelgrom.json"))
    mismatch.add_argument("--jobs", type=int)

    figures = commands.add_parser("plots", help="gm/ID curves and Pelgrom fits as PNG files")
    figures.add_argument("--tables", type=Path, default=Path("build/tables"))
    figures.add_argument("--pelgrom", type=Path, default=Path("build/tables/pelgrom.json"))
    figures.add_argument("--out", type=Path, default=Path("build/plots"))
    figures.add_argument("--docs", type=Path, help="also write the two small figures of the device page here")

    window = commands.add_parser("stages", help="window of the level-shifter stage count over the corners")
    window.add_argument("--tables", type=Path, default=Path("build/tables"))
    window.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    window.add_argument("--sizing", type=Path, default=Path("sizing/comparator.toml"))
    window.add_argument("--kit", default=kit.KIT)

    prediction = commands.add_parser("predict", help="predicted figures of the sized cell against ngspice")
    prediction.add_argument("--tables", type=Path, default=Path("build/tables"))
    prediction.add_argument("--pelgrom", type=Path, default=Path("build/tables/pelgrom.json"))
    prediction.add_argument("--spec", type=Path, default=Path("specs/comparator.toml"))
    prediction.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    prediction.add_argument("--sizing", type=Path, default=Path("sizing/comparator.toml"))
    prediction.add_argument("--gds", type=Path, default=Path("build/gds/comparator.gds"))
    prediction.add_argument("--kit", default=kit.KIT)
    prediction.add_argument("--jobs", type=int)

    sizing = commands.add_parser("size", help="choose the comparator's sizes from its design inputs")
    sizing.add_argument("spec", type=Path, help="design inputs, such as specs/comparator.toml")
    sizing.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    sizing.add_argument("--signoff", type=Path, default=Path("signoff/comparator.toml"))
    sizing.add_argument("--tables", type=Path, default=Path("build/tables"))
    sizing.add_argument("--pelgrom", type=Path, default=Path("build/tables/pelgrom.json"))
    sizing.add_argument("--out", type=Path, default=Path("sizing/comparator.toml"))
    sizing.add_argument("--jobs", type=int, help="worker processes (default: the cores this process may use)")

    margins = commands.add_parser("tradeoff", help="least energy and area against the offset target and the hold factor")
    margins.add_argument("spec", type=Path)
    margins.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    margins.add_argument("--signoff", type=Path, default=Path("signoff/comparator.toml"))
    margins.add_argument("--tables", type=Path, default=Path("build/tables"))
    margins.add_argument("--pelgrom", type=Path, default=Path("build/tables/pelgrom.json"))
    margins.add_argument("--docs", type=Path, help="also write the plot of the sizing page here")
    margins.add_argument("--jobs", type=int)

    drawing = commands.add_parser("schematic", help="xschem schematic and symbol of the comparator from its sizing")
    drawing.add_argument("--sizing", type=Path, default=Path("sizing/comparator.toml"))
    drawing.add_argument("--signoff", type=Path, default=Path("signoff/comparator.toml"))
    drawing.add_argument("--out", type=Path, default=Path("cells"))

    testbenches = commands.add_parser("benches", help="xschem testbenches of the comparator from its design inputs")
    testbenches.add_argument("spec", type=Path, help="design inputs, such as specs/comparator.toml")
    testbenches.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    testbenches.add_argument("--signoff", type=Path, default=Path("signoff/comparator.toml"))
    testbenches.add_argument("--out", type=Path, default=Path("benches"))

    export = commands.add_parser("netlist", help="SPICE netlist of a schematic, written by xschem in batch mode")
    export.add_argument("schematic", type=Path)
    export.add_argument("--out", type=Path, required=True)
    export.add_argument("--cell", help="netlist the schematic as this cell's subcircuit (default: a testbench)")
    export.add_argument("--signoff", type=Path, default=Path("signoff/comparator.toml"))
    export.add_argument("--rcfile", type=Path, default=Path("xschemrc"))
    export.add_argument("--sizing", type=Path, help="hold the cell's netlist against this sizing")

    abstract = commands.add_parser("lef", help="LEF abstract of the comparator from its built layout")
    abstract.add_argument("--gds", type=Path, default=Path("build/gds/comparator.gds"))
    abstract.add_argument("--out", type=Path, default=Path("lef/comparator.lef"))

    generator = commands.add_parser("model", help="behavioural Verilog-A model from a sign-off run's values")
    generator.add_argument("--values", type=Path, default=Path("build/signoff/comparator/spec/values.csv"))
    generator.add_argument("--source", help="the run that wrote the values, in words, for the model's header")
    design_inputs(generator, "spec", "limits", "sizing")
    generator.add_argument("--out", type=Path, default=Path("models/comparator.va"))

    compiling = commands.add_parser("model-compile", help="compile the behavioural model with OpenVAF")
    compiling.add_argument("--model", type=Path, default=Path("models/comparator.va"))
    compiling.add_argument("--osdi", type=Path, default=Path("build/models/comparator.osdi"))

    checking = commands.add_parser("model-check", help="hold the compiled model against a netlist of the cell")
    checking.add_argument("--osdi", type=Path, default=Path("build/models/comparator.osdi"))
    checking.add_argument("--netlist", type=Path, default=Path("build/signoff/comparator/netlists/comparator.spice"))
    design_inputs(checking, "spec", "limits")
    checking.add_argument("--work", type=Path, default=Path("build/runs/model"))
    checking.add_argument("--kit", default=kit.KIT)

    sheet = commands.add_parser("datasheet", help="generated tables and plots of the datasheet from a sign-off run")
    sheet.add_argument("--run", type=Path, default=Path("build/signoff/comparator"))
    sheet.add_argument("--run-name", required=True, help="the run in words, which every table and caption names")
    sheet.add_argument("--doc", type=Path, default=Path("doc/comparator.md"))
    sheet.add_argument("--plots", type=Path, default=Path("doc/comparator"))
    sheet.add_argument("--work", type=Path, default=Path("build/datasheet"))
    sheet.add_argument("--check", action="store_true", help="compare the document's generated blocks with fresh ones")
    design_inputs(sheet, "spec", "limits")
    sheet.add_argument("--signoff", type=Path, default=Path("signoff/comparator.toml"))
    sheet.add_argument("--kit", default=kit.KIT)

    commands.add_parser("versions", help="versions of the tools, the kit and the Python packages of a run")

    for name, words in (("noise", "input-referred noise of the decision at one corner, on the schematic"),
                        ("count", "the noise at one corner, then wrong decisions with a random input of that noise")):
        study = commands.add_parser(name, help=words)
        study.add_argument("--corner", default="tt", help="process corner, or 'all' for every corner of the "
                           "specification (noise only)")
        study.add_argument("--temp", type=float, default=0.0)
        study.add_argument("--spec", type=Path, default=Path("specs/comparator.toml"))
        study.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
        study.add_argument("--netlist", type=Path, default=Path("build/netlist/comparator.spice"))
        study.add_argument("--work", type=Path, default=Path(f"build/runs/{name}"))
        study.add_argument("--kit", default=kit.KIT)

    args = parser.parse_args(argv)
    if args.command == "pending-check":
        return pending.main([args.met, args.pending])

    from fenland_sizer import (comparator, datasheet, footprint, lef, model, noise, pelgrom, schematic, shifter, sizer,
                               specification, tables, versions)

    handlers = {"tables": tables_command, "pelgrom": pelgrom_command, "plots": plots_command,
                "stages": stages_command, "predict": predict_command, "size": size_command,
                "tradeoff": tradeoff_command, "schematic": schematic_command, "benches": benches_command,
                "netlist": netlist_command, "noise": noise_command, "count": noise_command,
                "lef": lef_command, "model": model_command, "model-compile": model_compile_command,
                "model-check": model_check_command, "datasheet": datasheet_command,
                "versions": versions_command}
    try:
        return handlers[args.command](args)
    except (kit.KitError, kit.SimulationError, tables.TableError, pelgrom.FitError, shifter.WindowError,
            comparator.EquationError, specification.SpecificationError, footprint.FootprintError,
            sizer.SizingError, schematic.SchematicError, noise.NoiseError, lef.LefError,
            model.ModelError, datasheet.DatasheetError, versions.VersionError) as error:
        print(f"fenland-sizer {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
