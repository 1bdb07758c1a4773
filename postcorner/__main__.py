# ----------------------------------------------------------------------------
# __main__.py  Command line of the postcorner steps
# ----------------------------------------------------------------------------

import argparse
import signal
import sys
import time

from . import configuration, kit, runner, spice
from .spice import SpiceError

# ---- Steps and their files --------------------------------------------------

# (step, what it does, what it reads, what it writes)
HELP = (
    ("sweep", "Sweep the kit's device models of every extracted flavour and length.",
     "the kit's libs.tech/combined/sky130.lib.spice, config/devices.toml [extract.CORNER]",
     "build/sweeps/CORNER/FLAVOUR_lL.csv.gz"),
    ("extract", "Extract binned BSIM4 fits from the kit sweeps.",
     "build/sweeps/CORNER, config/devices.toml, config/extract.toml, fits/CORNER",
     "fits/CORNER/FLAVOUR.json, stage by stage"),
    ("cards", "Write the published model cards, replacing the set whole.",
     "fits/CORNER, config/devices.toml [publish.CORNER]",
     "build/cards/CORNER/FLAVOUR.spice"),
    ("devices", "Judge the published cards against the kit on held-out points.",
     "build/sweeps/CORNER, build/cards/CORNER, fits/CORNER, config/devices.toml",
     "build/devices/CORNER.json, build/devices/CORNER/, build/reports/devices.md, "
     "build/plots/CORNER/"),
    ("figures", "Print the device gate figures for sign-off.",
     "build/devices/CORNER.json, config/devices.toml", "nothing"),
    ("characterise", "Play the kit's cells back with the published cards.",
     "build/cards/CORNER, the kit's cell netlists and Liberty headers, config/cells.toml, "
     "config/corners.toml, config/devices.toml",
     "build/char/NAME/CELL.csv.gz and CELL.json, or CELL.error beside the earlier tables for a "
     "cell that it cannot characterise, which stops the step"),
    ("liberty", "Write one Liberty library for each sample corner.",
     "build/char/NAME, the kit's LEF, config/cells.toml, config/corners.toml",
     "build/lib/NAME/postcorner_NAME.lib"),
    ("publish", "Copy the build over the committed views.",
     "build/cards/CORNER, build/lib, build/reports",
     "cards/CORNER, lib/, reports/"),
    ("compare", "Count stale figures of the committed device report.",
     "build/reports/devices.md, reports/devices.md", "nothing"),
    ("validate", "Play every arc back with the cards and the kit's models at unseen points, "
     "CI's sample or with --whole the whole validation set.",
     "build/cards/CORNER, the kit's models and cell netlists, build/char, config/corners.toml, "
     "config/cells.toml",
     "build/reports/validation_sample.md, or build/reports/validation.md with --whole"),
    ("capacitance", "Judge the input pin capacitance of every active cell with the cards "
     "against the kit's at four supplies, each at -40 C and 125 C.",
     "build/cards/CORNER, the kit's models, cell netlists and reference corner's Liberty "
     "header, config/cells.toml, config/corners.toml, config/devices.toml",
     "build/capacitance/CORNER.csv, build/reports/capacitance.md"),
    ("fo4", "Find the supply at which inv_2 into four copies of itself is as fast at -40 C "
     "as at 125 C, with the cards and with the kit's models.",
     "build/cards/CORNER, the kit's models and cell netlist, config/devices.toml",
     "build/fo4/CORNER.json"),
)


class Interrupted(KeyboardInterrupt):
    pass


def _terminate(number, frame):
    raise Interrupted(number)


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--corner", default="tt", help="process corner (default tt)")
    common.add_argument("-j", "--jobs", type=int, default=None, help="worker count")
    top = argparse.ArgumentParser(prog="postcorner",
                                  description="BSIM4 cards for sky130 devices, played back "
                                              "in the kit's cells and written as Liberty.")
    steps = top.add_subparsers(dest="step", required=True, metavar="STEP")
    for name, summary, reads, writes in HELP:
        step = steps.add_parser(name, parents=[common], help=summary,
                                description=f"{summary} Reads {reads}. Writes {writes}.")
        if name == "extract":
            step.add_argument("--flavour", action="append", help="extract only these flavours")
            step.add_argument("--length", action="append", type=float,
                              help="extract only the bins of these drawn lengths (um)")
        if name in ("characterise", "validate", "liberty"):
            step.add_argument("--cell", action="append", help="only these cells")
        if name in ("characterise", "liberty"):
            step.add_argument("--at", action="append",
                              help="sample corner names, e.g. tt_025C_1v80")
        if name == "validate":
            step.add_argument("--whole", action="store_true",
                              help="play the whole validation set, not CI's sample")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    start = time.monotonic()
    previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        kit.check_corner(args.corner)
        configuration.check_process(args.corner)
        args.jobs = _jobs(args)
        for folder in _outputs(args):
            spice.make_folder(folder)
        code = _step(args)
    except (SpiceError, kit.KitError, OSError) as err:
        print(f"postcorner {args.step}: {err}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as err:
        number = err.args[0] if isinstance(err, Interrupted) else signal.SIGINT
        print(f"postcorner {args.step}: interrupted by {signal.Signals(number).name}",
              file=sys.stderr)
        return 128 + number
    finally:
        signal.signal(signal.SIGTERM, previous)
    print(f"postcorner {args.step}: done in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return code


POOLED = ("sweep", "extract", "devices", "characterise", "validate", "capacitance", "fo4")


def _jobs(args):
    """The worker count of -j, said where the cores cut it for a step that
    runs workers."""
    count = runner.workers(args.jobs)
    if args.jobs is not None and count != args.jobs and args.step in POOLED:
        print(f"postcorner {args.step}: -j {args.jobs} is more than the {count} cores this "
              f"process may use, so {count} workers run", file=sys.stderr)
    return count


def _outputs(args):
    """Folders that a step writes, checked before its first deck runs."""
    from . import (capacitance, cards, crossover, devices, fits, liberty, publish, report, sweep,
                   validation)

    pooled = [runner.RUNS, spice.CACHE, runner.failed_folder(args.step).parent]
    if args.step == "sweep":
        return pooled + [sweep.SWEEPS / args.corner]
    if args.step == "extract":
        return pooled + [fits.FITS / args.corner]
    if args.step == "cards":
        return [cards.BUILT]
    if args.step == "devices":
        return pooled + [devices.FIGURES, report.REPORT.parent, report.PLOTS / args.corner]
    if args.step == "characterise":
        return pooled + [configuration.CHAR / name
                         for name in configuration.corner_names(args.corner, args.at)]
    if args.step == "liberty":
        return [liberty.library_path(name).parent
                for name in configuration.corner_names(args.corner, args.at)]
    if args.step == "publish":
        return [publish.CARDS / args.corner, publish.LIB, publish.REPORTS]
    if args.step == "validate":
        return pooled + [validation.REPORT.parent, validation.SAMPLE_REPORT.parent]
    if args.step == "capacitance":
        return pooled + [capacitance.REPORT.parent, capacitance.TABLES]
    if args.step == "fo4":
        return pooled + [crossover.FOLDER]
    return []


def _step(args):
    if args.step == "figures":
        from . import devices
        devices.print_figures(args.corner)
        return 0
    if args.step == "compare":
        from . import publish
        publish.compare()
        return 0
    if args.step == "publish":
        from . import publish
        for path in publish.run(args.corner, configuration.corner_names(args.corner)):
            print(path)
        return 0
    if args.step == "cards":
        from . import cards
        for path in cards.run(args.corner):
            print(path)
        return 0
    if args.step == "liberty":
        from . import liberty
        for name in configuration.corner_names(args.corner, args.at):
            if path := liberty.run(name, configuration.cells(args.cell)):
                print(path)
        return 0
    with runner.Pool(args.jobs, name=args.step) as pool:
        if args.step == "sweep":
            from . import sweep
            for path in sweep.run(args.corner, pool):
                print(path)
        elif args.step == "extract":
            from . import extract
            extract.run(args.corner, pool, args.flavour, args.length)
        elif args.step == "devices":
            from . import devices, fits, report
            fit_runs = devices.fit_runs(args.corner)
            results = devices.run(args.corner, pool)
            report.write_report(args.corner, results, fits.run_name(args.corner, "devices"),
                                fit_runs)
            devices.write_figures(args.corner, results)
            for r in results:
                verdict = "pass" if r["passed"] else "MISS"
                print(f"{r['flavour']} L {r['length']:.2f}: above threshold {r['above_pct']:.2f} %, "
                      f"below threshold {r['below_dec']:.4f} decade, "
                      f"bulk current {r['bulk_dec']:.4f} decade, {verdict}")
        elif args.step == "characterise":
            from . import cards, characterise
            names = configuration.corner_names(args.corner, args.at)
            for name in names:
                where = configuration.corner(name)
                cards.check_conditions(args.corner, name, where.vdd, where.temp)
            for name in names:
                characterise.run(name, cards.models(args.corner), configuration.cells(args.cell),
                                 pool)
        elif args.step == "validate":
            from . import fits, validation
            run_name = fits.run_name(args.corner, "validate")
            figures, capacitances = validation.run(args.corner, configuration.cells(args.cell), pool,
                                                   args.whole)
            print(validation.write_report(args.corner, figures, capacitances, run_name=run_name,
                                          whole=args.whole), file=sys.stderr)
            validation.print_figures(figures)
        elif args.step == "capacitance":
            from . import capacitance, fits
            run_name = fits.run_name(args.corner, "capacitance")
            figures = capacitance.run(args.corner, configuration.cells(), pool)
            verdict = capacitance.judge(figures)
            capacitance.write_table(capacitance.table_path(args.corner), figures, run_name)
            print(capacitance.write_report(figures, verdict, run_name), file=sys.stderr)
            capacitance.print_figures(verdict)
        elif args.step == "fo4":
            from . import crossover, fits
            run_name = fits.run_name(args.corner, "fo4")
            found = crossover.run(args.corner, pool)
            for line in crossover.lines(found):
                print(line)
            print(crossover.write(args.corner, found, run_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
