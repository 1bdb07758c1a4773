# ----------------------------------------------------------------------------
# pilot_start.py  Stage 1 of a longer bin from defaults and from its neighbour
# ----------------------------------------------------------------------------
# Runs stage 1 of the L 0.18 bins of nfet_01v8 and pfet_01v8_hvt three ways at
# equal counts: from ngspice's defaults at the configured step size, and from
# the L 0.15 bin's stage 1 result at step sizes 0.1 and 0.3. Each run is
# CMA-ES then the polish, on fitting points only. Nothing is written to fits/.
#
# Rules, written before the run:
# - Longer bins start from their neighbour where, in both flavours, the better
#   neighbour start ends with a lower stage 1 loss than the defaults start.
# - The neighbour step size is the one whose worse flavour ends lower.
# - The neighbour counts are the pilot's counts.
# Usage: python3 scripts/pilot_start.py [-j N] [--cmaes N] [--polish N]

import argparse
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# postcorner sets one BLAS thread before numpy is first imported
from postcorner import bsim4, cmaes, extract, polish, runner, sweep  # noqa: E402

BINS        = (("nfet_01v8", 0.18, 0.15), ("pfet_01v8_hvt", 0.18, 0.15))
STARTS      = (("defaults", None), ("neighbour", 0.1), ("neighbour", 0.3))
MARKS       = (2000, 5000, 10000, 20000, 30000, 40000, 60000)


def one(flavour, length, shorter, start, sigma, pool, config, options, rows, lock):
    dev = sweep.device(flavour, length)
    table = sweep.read_sweep("tt", dev)
    tag = f"{dev.key} {start} {sigma or config['sigma0']}"

    def log(message):
        print(f"[{tag}] {message}", file=sys.stderr, flush=True)

    names, x0, bounds, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}},
                                                      pool, log, config)
    if start == "neighbour":
        values = extract.read_fit("tt", flavour)["bins"][f"{shorter:.2f}"]["stages"]["1"]["values"]
        x0 = [values[n] for n in names]
    step = float(sigma or config["sigma0"])
    seed = cmaes.seed_for(int(config["seed"]), flavour, "tt", f"{length:.2f}", "1")
    result = cmaes.minimise(evaluate, x0, bounds, options.cmaes, seed, sigma0=step,
                            log=lambda line: extract._progress(log, "1", line))
    search_minutes, search_ms = evaluate.cost()
    busy, counted = evaluate.busy, evaluate.evaluations
    finish = polish.polish(lambda U: evaluate.residuals(bounds.from_unit(U)),
                           bounds.to_unit(result.x), options.polish,
                           step=float(config["polish_step"]), log=log,
                           scale=extract._scale(config["polish_scale"]))
    polish_minutes = (evaluate.busy - busy) / 60.0
    marks = [f"{m // 1000}k {min(l for e, l in result.history if e <= m):.3g}"
             for m in MARKS if m <= result.evaluations
             and any(e <= m for e, _ in result.history)]
    values = dict(zip(names, bounds.from_unit(finish.u)))
    bound = " ".join(bsim4.on_bound(values, dev.type)) or "none"
    with lock:
        rows.append((dev.key, start, step, result.loss, result.restarts, finish.loss,
                     finish.evaluations, finish.ended, search_minutes, polish_minutes,
                     ", ".join(marks), bound))
    log(f"CMA-ES {result.loss:.4g}, polished {finish.loss:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=6)
    parser.add_argument("--cmaes", type=int, default=30000)
    parser.add_argument("--polish", type=int, default=20000)
    options = parser.parse_args()
    config = extract.load_config()
    rows, lock = [], threading.Lock()
    with runner.Pool(options.jobs, name="pilot") as pool:
        threads = [threading.Thread(target=one, args=(f, l, s, start, sigma, pool, config,
                                                      options, rows, lock))
                   for f, l, s in BINS for start, sigma in STARTS]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    print(f"CMA-ES count {options.cmaes}, polish count {options.polish}")
    print("| Bin | Start | Step size | CMA-ES loss | Restarts | Polished | Polish evaluations | "
          "Ended | CMA-ES worker-min | Polish worker-min | CMA-ES best by count | On a bound |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in sorted(rows):
        key, start, step, best, restarts, loss, used, ended, cm, pm, marks, bound = row
        print(f"| {key} | {start} | {step:g} | {best:.4g} | {restarts} | {loss:.4g} | {used} | "
              f"{ended} | {cm:.1f} | {pm:.1f} | {marks} | {bound} |")


if __name__ == "__main__":
    main()
