# ----------------------------------------------------------------------------
# polish_from_fit.py  Stage 1 polish from an earlier fit's CMA-ES result
# ----------------------------------------------------------------------------
# Writes a new fit file, where none exists, for one bin whose stage 1 is the
# polish of stage 1 of an earlier fit file, keeping that stage's CMA-ES
# figures, so that a resumed 'postcorner extract' runs stages 1b to 4 on it.
# Usage: build/venv/bin/python scripts/polish_from_fit.py FLAVOUR LENGTH EARLIER_FIT [-j N]

import argparse
import json
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# postcorner sets one BLAS thread before numpy is first imported
from postcorner import bsim4, extract, fits, polish, runner, sweep  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("flavour")
    parser.add_argument("length", type=float)
    parser.add_argument("earlier", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    key = f"{options.length:.2f}"
    earlier = json.loads(options.earlier.read_text())
    searched = earlier["bins"][key]["stages"]["1"]
    config = extract.load_config()
    dev = sweep.device(options.flavour, options.length)
    table = sweep.read_sweep("tt", dev)
    run = fits.run_name("tt", "extract")

    def log(message):
        print(f"[{dev.key} tt] {message}", file=sys.stderr, flush=True)

    with runner.Pool(options.jobs, name="polish") as pool:
        names, _, bounds, evaluate = extract.stage_setup(dev, table, "1", {"stages": {}}, pool,
                                                         log, config)
        # stage 1 now frees the C-V group too, which the earlier bin fitted in stage 3
        earlier_values = {**fits.fitted_values(earlier["bins"][key]), **searched["values"]}
        start = [earlier_values[name] for name in names]
        finish = polish.polish(lambda U: evaluate.residuals(bounds.from_unit(U)),
                               bounds.to_unit(start),
                               extract.counts(config, "polish", options.flavour)["1"],
                               step=float(config["polish_step"]), log=log,
                               scale=extract._scale(config["polish_scale"]))
    minutes, ms = evaluate.cost()
    if finish.kept != "polish":
        raise SystemExit(f"the polish ended on a failed candidate: {finish.ended}")
    values = dict(zip(names, (float(v) for v in bounds.from_unit(finish.u))))
    searched_ms = 60000.0 * searched["core_minutes"] / searched["evaluations"]
    record = {
        "values": values,
        "loss": float(finish.loss),
        "evaluations": int(searched["evaluations"] + finish.evaluations),
        "generations": searched["generations"],
        "restarts": searched["restarts"],
        "failed": searched["failed"] + evaluate.failed,
        "core_minutes": round(searched["core_minutes"] + minutes, 2),
        "on_bound": bsim4.on_bound(values, dev.type, dev.oxide),
        "history": searched["history"],
        "cmaes": {"loss": searched["loss"], "evaluations": searched["evaluations"],
                  "core_minutes": searched["core_minutes"],
                  "ms_per_evaluation": round(searched_ms, 1)},
        "polish": extract.polish_record(finish, minutes, ms),
        "run": run,
    }
    start_text = (f"stage 1 CMA-ES result of the run '{searched['run']}' (from ngspice BSIM4 "
                  "defaults), polished")
    # the fit file is written whole, so one that exists would lose its other bins
    if fits.fit_path("tt", options.flavour).exists():
        raise SystemExit(f"{fits.fit_path('tt', options.flavour)} exists; move it aside first")
    fit = {"flavour": options.flavour, "corner": "tt", "run": run,
           "bins": {key: {"start": start_text, "stages": {"1": record}}}}
    fits.write_fit(fit, "tt", options.flavour)
    log(f"stage 1: polish loss {finish.loss:.4g} from {finish.start_loss:.4g} after "
        f"{finish.evaluations} evaluations, {minutes:.2f} worker-minutes")


if __name__ == "__main__":
    main()
