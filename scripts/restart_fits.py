# ----------------------------------------------------------------------------
# restart_fits.py  Bins set to start stage 1 from their fit
# ----------------------------------------------------------------------------
# Clears every stage of the named bins of a flavour's fit file and keeps, as
# the bin's start_values, the values that stage 1 frees now, taken from the
# bin's fitted stages. A following 'postcorner extract' runs every stage of
# those bins again, stage 1 from these values with the [restart] counts of
# config/extract.toml.
# Usage: build/venv/bin/python scripts/restart_fits.py CORNER FLAVOUR LENGTH...

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from postcorner import bsim4, extract, fits  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("flavour")
    parser.add_argument("lengths", type=float, nargs="+")
    options = parser.parse_args()
    fit = fits.read_fit(options.corner, options.flavour)
    names = [p.name for g in extract.STAGES["1"]["groups"] for p in bsim4.group(g)]
    for length in options.lengths:
        key = f"{length:.2f}"
        bin_fit = fit["bins"].get(key)
        if bin_fit is None or "1" not in bin_fit["stages"] or "3" not in bin_fit["stages"]:
            raise SystemExit(f"{options.flavour} L {key}: no fitted stages 1 and 3 to start from")
        values = fits.fitted_values(bin_fit)
        missing = [n for n in names if n not in values]
        if missing:
            raise SystemExit(f"{options.flavour} L {key}: the fit has no {', '.join(missing)}")
        runs = sorted({bin_fit["stages"][s]["run"] for s in ("1", "3")})
        fit["bins"][key] = {
            "start": "stage 1 from the stage 1 and C-V values of this bin's fit by "
                     + " and ".join(f"'{r}'" for r in runs)
                     + "",
            "start_values": {n: float(values[n]) for n in names},
            "stages": {},
        }
        print(f"{options.flavour} L {key}: stages cleared, stage 1 starts from {len(names)} values")
    fits.write_fit(fit, options.corner, options.flavour)


if __name__ == "__main__":
    main()
