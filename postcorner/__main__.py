# ----------------------------------------------------------------------------
# __main__.py  Command line of the postcorner steps
# ----------------------------------------------------------------------------

import argparse
import sys
import time

from . import kit, runner
from .spice import SpiceError

STEPS = ("sweep", "extract", "cards", "devices", "characterise", "liberty", "publish")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="postcorner")
    parser.add_argument("step", choices=STEPS + ("figures", "compare", "validate"))
    parser.add_argument("--corner", default="tt", help="process corner (tt, ss, ff)")
    parser.add_argument("--flavour", action="append", help="extract only these flavours")
    parser.add_argument("--length", action="append", type=float,
                        help="extract only the bins of these drawn lengths (um)")
    parser.add_argument("--cell", action="append", help="characterise or validate only these cells")
    parser.add_argument("--at", action="append", help="Liberty corner names, e.g. tt_025C_1v80")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="worker count")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit.check_corner(args.corner)
        code = _step(args)
    except (SpiceError, kit.KitError) as err:
        print(f"postcorner {args.step}: {err}", file=sys.stderr)
        return 1
    print(f"postcorner {args.step}: done in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return code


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
        from . import configuration, publish
        for path in publish.run(args.corner, configuration.corner_names(args.corner)):
            print(path)
        return 0
    if args.step == "cards":
        from . import cards
        for path in cards.run(args.corner):
            print(path)
        return 0
    if args.step == "liberty":
        from . import configuration, liberty
        for name in configuration.corner_names(args.corner, args.at):
            print(liberty.run(name, configuration.cells(args.cell)))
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
            from . import devices, extract
            results = devices.run(args.corner, pool)
            fit_runs = set()
            for r in results:
                key = f"{r['length']:.2f}"
                bin_fit = extract.read_fit(args.corner, r["flavour"])["bins"].get(key)
                if bin_fit is None or any("run" not in s for s in bin_fit["stages"].values()):
                    raise SpiceError(f"{extract.fit_path(args.corner, r['flavour'])}: bin {key} "
                                     "has no fit or a stage without its run name")
                fit_runs |= {stage["run"] for stage in bin_fit["stages"].values()}
            devices.write_report(args.corner, results, extract.run_name(args.corner, "devices"),
                                 sorted(fit_runs))
            for r in results:
                verdict = "pass" if r["passed"] else "MISS"
                print(f"{r['flavour']} L {r['length']:.2f}: above threshold {r['above_pct']:.2f} %, "
                      f"below threshold {r['below_dec']:.4f} decade, {verdict}")
        elif args.step == "characterise":
            from . import cards, characterise, configuration
            names = configuration.corner_names(args.corner, args.at)
            for name in names:
                where = configuration.corner(name)
                cards.check_conditions(args.corner, name, where.vdd, where.temp)
            ready = []
            for cell in configuration.cells(args.cell):
                refused = cards.refusals(args.corner, cell)
                if not refused:
                    ready.append(cell)
                    continue
                text = (f"{cell} has devices that no published card serves:\n"
                        + "".join(f"  {line}\n" for line in refused))
                for name in names:
                    characterise.leave_out(name, cell, text)
            if ready:
                for name in names:
                    characterise.run(name, cards.models(args.corner), ready, pool)
        elif args.step == "validate":
            from . import configuration, validation
            figures, capacitances = validation.run(args.corner, configuration.cells(args.cell), pool)
            print(validation.write_report(args.corner, figures, capacitances), file=sys.stderr)
            validation.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
