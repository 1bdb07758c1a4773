# ----------------------------------------------------------------------------
# pilot_counts.py  Stage 1 losses after CMA-ES and polish by count
# ----------------------------------------------------------------------------
# Runs stage 1 of each L 0.15 bin from ngspice's defaults, keeps the CMA-ES best
# at each checkpoint count and polishes each of them with each solver scale,
# on fitting points only. Nothing is written to fits/.

import argparse
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# postcorner sets one BLAS thread before numpy is first imported
from postcorner import bsim4, cmaes, extract, polish, runner, sweep  # noqa: E402

BINS        = (("nfet_01v8", 0.15), ("pfet_01v8_hvt", 0.15))
MARKS       = (1000, 2000, 3000, 5000, 10000, 15000, 20000, 30000, 40000)


def scale_of(text):
    return text if text == "jac" else float(text)


def pilot(flavour, length, pool, config, options, rows, lock):
    dev = sweep.device(flavour, length)
    table = sweep.read_sweep("tt", dev)

    def log(message):
        print(f"[{dev.key} pilot] {message}", file=sys.stderr, flush=True)

    names, start, bounds, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}},
                                                         pool, log, config)
    seed = cmaes.seed_for(int(config["seed"]), flavour, "tt", f"{length:.2f}", "1")
    threads = []

    def one(count, evaluations, x, best, scale):
        _, _, _, fresh = extract.stage_setup(dev, table, "1", {"stages": {}}, pool, log, config)
        finish = polish.polish(lambda U: fresh.residuals(bounds.from_unit(U)), bounds.to_unit(x),
                               options.polish, step=float(config["polish_step"]), log=log,
                               scale=scale_of(scale))
        polish_minutes, polish_ms = fresh.cost()
        marks = []
        for mark in MARKS:
            seen = [loss for used, loss in finish.history if used <= mark]
            if mark <= finish.evaluations and seen:
                marks.append(f"{mark // 1000}k {seen[-1]:.3g}")
        values = dict(zip(names, bounds.from_unit(finish.u)))
        bound = " ".join(bsim4.on_bound(values, dev.type, dev.oxide)) or "none"
        with lock:
            rows.append((dev.key, evaluations, scale, best, finish.start_loss, finish.loss,
                         finish.evaluations, finish.jacobians, finish.ended, 0.0, polish_ms,
                         0.0, polish_minutes, ", ".join(marks) + f"; on a bound: {bound}"))

    def watch(evaluations, x, best):
        for count in options.checkpoints:
            if count not in done and evaluations + 15 > count:
                done.add(count)
                for scale in options.scale:
                    thread = threading.Thread(target=one, args=(count, evaluations, x.copy(),
                                                                best, scale))
                    thread.start()
                    threads.append(thread)

    done = set()
    result = cmaes.minimise(evaluate, start, bounds, max(options.checkpoints), seed,
                            sigma0=float(config["sigma0"]), watch=watch)
    minutes, ms = evaluate.cost()
    log(f"CMA-ES {result.evaluations} evaluations, {minutes:.1f} worker-minutes, {ms:.1f} ms each")
    for thread in threads:
        thread.join()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--checkpoints", type=int, nargs="+", default=[5000, 10000, 20000])
    parser.add_argument("--polish", type=int, default=3000)
    parser.add_argument("--scale", nargs="+", default=["1"])
    parser.add_argument("--flavour", nargs="+", default=[f for f, _ in BINS])
    options = parser.parse_args()
    config = extract.load_config()
    rows, lock = [], threading.Lock()
    with runner.Pool(options.jobs, name="pilot") as pool:
        threads = [threading.Thread(target=pilot, args=(f, l, pool, config, options, rows, lock))
                   for f, l in BINS if f in options.flavour]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    print("| Bin | CMA-ES count | Scale | CMA-ES loss | Rescored | Polished | Polish evaluations | "
          "Jacobians | Ended | CMA-ES ms | Polish ms | CMA-ES worker-min | Polish worker-min | "
          "Polish history |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in sorted(rows):
        key, count, scale, best, start, loss, used, jacobians, ended, ms, pms, cm, pm, marks = row
        print(f"| {key} | {count} | {scale} | {best:.4g} | {start:.4g} | {loss:.4g} | {used} | "
              f"{jacobians} | {ended} | {ms:.1f} | {pms:.1f} | {cm:.1f} | {pm:.2f} | {marks} |")


if __name__ == "__main__":
    main()
