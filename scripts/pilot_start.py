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
# Usage: build/venv/bin/python scripts/pilot_start.py [-j N] [--cmaes N] [--polish N]

import argparse
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# postcorner sets one BLAS thread before numpy is first imported
from postcorner import cmaes, extract, fits, runner, sweep  # noqa: E402

BINS        = (("nfet_01v8", 0.18, 0.15), ("pfet_01v8_hvt", 0.18, 0.15))
STARTS      = (("defaults", None), ("neighbour", 0.1), ("neighbour", 0.3))


def one(flavour, length, shorter, start, sigma, pool, config, options, rows, lock):
    dev = sweep.device(flavour, length)
    table = sweep.read_sweep("tt", dev)
    tag = f"{dev.key} {start} {sigma or config['sigma0']}"

    def log(message):
        print(f"[{tag}] {message}", file=sys.stderr, flush=True)

    names, x0, bounds, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}},
                                                      pool, log, config)
    if start == "neighbour":
        values = fits.read_fit("tt", flavour)["bins"][f"{shorter:.2f}"]["stages"]["1"]["values"]
        x0 = [values[n] for n in names]
    step = float(sigma or config["sigma0"])
    seed = cmaes.seed_for(int(config["seed"]), flavour, "tt", f"{length:.2f}", "1")
    # every start runs at the stall rule of the longer bins, as when the pilot ran
    tolerance, patience = extract.stall_rule(config, "1", shorter)
    record = extract.search_stage(dev, "tt", "1", names, x0, bounds, evaluate, config,
                                  options.cmaes, options.polish, step, tolerance, patience,
                                  seed, "pilot", log)
    with lock:
        rows.append((dev.key, start, step, record["cmaes"]["loss"], record["restarts"],
                     record["loss"], record["polish"]["evaluations"], record["polish"]["ended"],
                     record["cmaes"]["core_minutes"], record["polish"]["core_minutes"],
                     " ".join(record["on_bound"]) or "none"))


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
          "Ended | CMA-ES worker-min | Polish worker-min | On a bound |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in sorted(rows):
        key, start, step, best, restarts, loss, used, ended, cm, pm, bound = row
        print(f"| {key} | {start} | {step:g} | {best:.4g} | {restarts} | {loss:.4g} | {used} | "
              f"{ended} | {cm:.1f} | {pm:.1f} | {bound} |")


if __name__ == "__main__":
    main()
