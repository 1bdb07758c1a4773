# ----------------------------------------------------------------------------
# pilot_cgg.py  Stage 1 with its Cgg term from a bin's earlier fit
# ----------------------------------------------------------------------------
# Runs stage 1 alone, CMA-ES and polish, on fitting points only, from the
# stage 1 and C-V values of a bin's committed fit, and prints the loss of
# each term and the Cgg error at every point of the subset. Nothing is
# written to fits/. The pilot checks that the Cgg term falls without the
# Id-V terms rising by more than a factor of two; it computes no held-out
# figure.
# Usage: build/venv/bin/python scripts/pilot_cgg.py FLAVOUR LENGTH CMAES POLISH [--sigma S] [-j N]

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# postcorner sets one BLAS thread before numpy is first imported
from postcorner import bsim4, cmaes, extract, fits, runner, sweep  # noqa: E402

import numpy as np  # noqa: E402


def terms(target, values):
    """Loss of each stage 1 term of one candidate column."""
    curve = target.rows["curve"].to_numpy()
    kit = target.kit[:, None]
    judged = np.abs(target.kit) > 1e-12
    below = judged & ~target.above & np.isin(curve, ["idvg", "idvd"])
    parts = {"Id above": target._relative(values, kit, judged & target.above),
             "gm": target._gm(values), "log Id below": target._log(values, kit, below),
             "Cgg": target._relative(values, kit, curve == "cgg")}
    return {name: float(np.mean(errors ** 2)) for name, errors in parts.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("flavour")
    parser.add_argument("length", type=float)
    parser.add_argument("cmaes", type=int)
    parser.add_argument("polish", type=int)
    parser.add_argument("--sigma", type=float, default=None,
                        help="step size in place of the [restart] one")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    options = parser.parse_args()
    config = extract.load_config()
    dev = sweep.device(options.flavour, options.length)
    table = sweep.read_sweep("tt", dev)
    key = f"{options.length:.2f}"
    earlier = fits.fitted_values(fits.read_fit("tt", options.flavour)["bins"][key])

    def log(message):
        print(f"[{dev.key} pilot] {message}", file=sys.stderr, flush=True)

    with runner.Pool(options.jobs, name="pilot") as pool:
        names, _, bounds, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}}, pool,
                                                         log, config)
        start = np.array([earlier[n] for n in names])
        before = evaluate.residuals(start[None, :])
        settings = extract.restart_settings(config, options.flavour)
        tolerance, patience = extract.stall_rule(config, "1", None, True)
        record = extract.search_stage(dev, "tt", "1", names, start, bounds, evaluate, config,
                                      options.cmaes, options.polish,
                                      options.sigma or float(settings["sigma0"]),
                                      tolerance, patience,
                                      cmaes.seed_for(int(config["seed"]), options.flavour, "tt",
                                                     key, "1"), "pilot", log)
        x = np.array([record["values"][n] for n in names])
        after = evaluate.residuals(x[None, :])
    target = evaluate.target
    print(f"{dev.key}: loss {float(np.sum(before ** 2)):.4g} at the start, "
          f"{record['loss']:.4g} after stage 1")
    for label, x_values in (("start", start), ("after", x)):
        models = bsim4.model_card("c0", dev.type, {**earlier, **dict(zip(names, x_values))})
        folder = Path("build") / "runs" / f"pilot_cgg_{dev.key}_{label}"
        folder.mkdir(parents=True, exist_ok=True)
        values = sweep.measure_values(dev, models, folder, count=1,
                                      instance=extract.candidate_instance(dev),
                                      temps=(27,), curves=("idvg", "idvd", "cgg"), held=False,
                                      cache=False, cgg_vgs=target.cgg_vgs)
        parts = terms(target, values)
        print(f"  {label}: " + ", ".join(f"{k} {v:.3g}" for k, v in parts.items()))
        cgg = target.rows["curve"].to_numpy() == "cgg"
        errors = values[cgg, 0] / target.kit[cgg] - 1
        print("   Cgg error (%): " + " ".join(f"{v:+.1f}" for v in 100 * errors))
    print(f"  TOXE {record['values']['toxe'] * 1e9:.3f} nm, VTH0 {record['values']['vth0']:.4f}, "
          f"LPE0 {record['values']['lpe0'] * 1e9:.1f} nm, on a bound: "
          f"{' '.join(record['on_bound']) or 'none'}")


if __name__ == "__main__":
    main()
