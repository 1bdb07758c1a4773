# ----------------------------------------------------------------------------
# pilot_stall.py  Stage 1 from defaults under a stricter stall rule
# ----------------------------------------------------------------------------
# Runs stage 1 of the L 0.15 bins of nfet_01v8 and nfet_01v8_lvt from ngspice's
# defaults at 160 000 CMA-ES and up to 20 000 polish evaluations, with a CMA-ES
# run restarting (IPOP) when its best loss improves by less than TOLERANCE
# (relative) over 100 generations, on fitting points only. With --record, the
# stage 1 result of one bin is written to its fit file, for 'postcorner
# extract' to resume at stage 1b.
#
# Rules, written before the run:
# - Baselines are the stage 1 losses at the configured tolerance of 1e-4:
#   nfet_01v8 7.69e-5 (run 'postcorner extract tt 2026-12-20T05:57Z at commit
#   1b0153a') and nfet_01v8_lvt 3.20e-4 (run 'postcorner extract tt
#   2026-12-20T08:44Z at commit 0d4f01c').
# - A tolerance is adopted for stage 1 of the minimum-length bins where both
#   flavours end lower than their baselines; of two such, the one whose worse
#   ratio to its baseline is lower.
# - If one is adopted, nfet_01v8_lvt takes the pilot's stage 1 result and its
#   later stages and longer bins are extracted again. The published nfet_01v8
#   fit is not changed by this pilot.
# Usage: build/venv/bin/python scripts/pilot_stall.py TOLERANCE [-j N] [--record FLAVOUR]

import argparse
import json
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# postcorner sets one BLAS thread before numpy is first imported
from postcorner import cmaes, extract, fits, runner, sweep  # noqa: E402

BINS        = (("nfet_01v8", 0.15), ("nfet_01v8_lvt", 0.15))
BUDGET      = 160000
POLISH      = 20000
PATIENCE    = 100
OUTPUT      = Path(__file__).resolve().parents[1] / "build" / "pilot_stall"


def one(flavour, length, tolerance, pool, config, run, rows, lock):
    dev = sweep.device(flavour, length)
    table = sweep.read_sweep("tt", dev)
    tag = f"{dev.key} tolerance {tolerance:g}"

    def log(message):
        print(f"[{tag}] {message}", file=sys.stderr, flush=True)

    names, x0, bounds, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}},
                                                      pool, log, config)
    seed = cmaes.seed_for(int(config["seed"]), flavour, "tt", f"{length:.2f}", "1")
    record = extract.search_stage(dev, "tt", "1", names, x0, bounds, evaluate, config, BUDGET,
                                  POLISH, float(config["sigma0"]), tolerance, PATIENCE, seed,
                                  run, log)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / f"{dev.key}_{tolerance:g}.json").write_text(json.dumps(record, indent=1) + "\n")
    with lock:
        rows.append((dev.key, tolerance, record["cmaes"]["loss"], record["restarts"],
                     record["loss"], record["polish"]["evaluations"],
                     record["cmaes"]["core_minutes"], record["polish"]["core_minutes"]))


def record(flavour, tolerance):
    """Writes the pilot's stage 1 result as the minimum-length bin's stage 1."""
    dev = sweep.device(flavour, 0.15)
    stage = json.loads((OUTPUT / f"{dev.key}_{tolerance:g}.json").read_text())
    fit = {"flavour": flavour, "corner": "tt", "run": stage["run"],
           "bins": {"0.15": {"start": extract.DEFAULTS_START, "stages": {"1": stage}}}}
    if fits.fit_path("tt", flavour).exists():
        raise SystemExit(f"{fits.fit_path('tt', flavour)} exists; move it aside first")
    fits.write_fit(fit, "tt", flavour)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tolerance", type=float, nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--record", help="write this flavour's result to its fit file")
    options = parser.parse_args()
    if options.record:
        record(options.record, options.tolerance[0])
        return
    config = extract.load_config()
    run = fits.run_name("tt", "pilot_stall")
    rows, lock = [], threading.Lock()
    with runner.Pool(options.jobs, name="pilot") as pool:
        threads = [threading.Thread(target=one, args=(f, l, t, pool, config, run, rows, lock))
                   for f, l in BINS for t in options.tolerance]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    print(f"run '{run}', CMA-ES count {BUDGET}, polish count {POLISH}, patience {PATIENCE}")
    print("| Bin | Tolerance | CMA-ES loss | Restarts | Stage 1 loss | Polish evaluations | "
          "CMA-ES worker-min | Polish worker-min |")
    print("|---|---|---|---|---|---|---|---|")
    for key, tolerance, best, restarts, loss, used, cm, pm in sorted(rows):
        print(f"| {key} | {tolerance:g} | {best:.4g} | {restarts} | {loss:.4g} | {used} | "
              f"{cm:.1f} | {pm:.1f} |")


if __name__ == "__main__":
    main()
