# ----------------------------------------------------------------------------
# test_gate_rows.py  Device gate rows of sign-off against the published bins
# ----------------------------------------------------------------------------

import copy
import tomllib

import pytest

from postcorner import cards, devices, sweep
from postcorner.spice import ROOT

SIGNOFF     = ROOT / "signoff" / "postcorner.toml"

#   kind         limit
KINDS = [
    ("above_pct", devices.ABOVE_PCT),
    ("below_dec", devices.BELOW_DEC),
    ("bulk_dec",  devices.BULK_DEC),
]


def gate_rows(configuration):
    """Figure names and limits of the spec rows that read the devices bench."""
    rows = {}
    for row in configuration.get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith("devices."):
            name = figure.split(".", 1)[1]
            if name in rows:
                raise ValueError(f"two spec rows read devices.{name}")
            rows[name] = row.get("max")
    return rows


def expected_rows(published):
    return {devices.figure_name(sweep.device(flavour, length), kind): limit
            for flavour, lengths in published.items() for length in lengths
            for kind, limit in KINDS}


def differences(configuration, published):
    """Figures that lack a row or carry another limit, and rows of no published bin."""
    found, wanted = gate_rows(configuration), expected_rows(published)
    missing = sorted(name for name in wanted if found.get(name) != wanted[name])
    extra = sorted(name for name in found if name not in wanted)
    return missing, extra


@pytest.fixture(scope="module")
def configuration():
    with open(SIGNOFF, "rb") as handle:
        return tomllib.load(handle)


def test_every_published_bin_has_its_three_gate_rows(configuration):
    assert differences(configuration, cards.published("tt")) == ([], [])


def test_a_published_bin_without_a_row_is_found(configuration):
    trimmed = copy.deepcopy(configuration)
    trimmed["spec"] = [row for row in trimmed["spec"]
                       if row.get("figure") != "devices.nfet_01v8_l015_below_dec"]
    assert differences(trimmed, cards.published("tt")) == (["nfet_01v8_l015_below_dec"], [])


def test_a_published_bin_without_its_bulk_row_is_found(configuration):
    trimmed = copy.deepcopy(configuration)
    trimmed["spec"] = [row for row in trimmed["spec"]
                       if row.get("figure") != "devices.pfet_01v8_hvt_l100_bulk_dec"]
    assert differences(trimmed, cards.published("tt")) == (["pfet_01v8_hvt_l100_bulk_dec"], [])


def test_a_row_of_an_unpublished_bin_is_found(configuration):
    published = {flavour: lengths for flavour, lengths in cards.published("tt").items()
                 if flavour != "pfet_01v8_hvt"}
    missing, extra = differences(configuration, published)
    assert missing == [] and "pfet_01v8_hvt_l015_above_pct" in extra


@pytest.mark.parametrize("limit", [5.01, 4.99])
def test_a_row_with_another_limit_is_found(configuration, limit):
    changed = copy.deepcopy(configuration)
    for row in changed["spec"]:
        if row.get("figure") == "devices.nfet_01v8_l015_above_pct":
            row["max"] = limit
    missing, extra = differences(changed, cards.published("tt"))
    assert missing == ["nfet_01v8_l015_above_pct"] and extra == []


def test_two_rows_of_one_figure_fail(configuration):
    doubled = copy.deepcopy(configuration)
    doubled["spec"].append(dict(next(r for r in doubled["spec"]
                                     if r.get("figure") == "devices.nfet_01v8_l015_above_pct")))
    with pytest.raises(ValueError, match="two spec rows"):
        gate_rows(doubled)



# ---- Pending rows of unpublished bins ------------------------------------------------

PENDING     = ROOT / "signoff" / "pending"


def bin_rows(text):
    """Pending rows keyed plan:bin:FLAVOUR/L, as flavour and length to reason."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("plan:bin:"):
            key, _, reason = line.partition(" ")
            flavour, _, length = key[len("plan:bin:"):].partition("/")
            rows[(flavour, float(length))] = reason.strip()
    return rows


def pending_differences(text, extracted, published):
    """Unpublished bins without a row that gives a measured error, and rows of
    published bins."""
    rows = bin_rows(text)
    shipped = {(f, l) for f, lengths in published.items() for l in lengths}
    lacking = sorted(job for job in extracted if job not in shipped
                     and not any(unit in rows.get(job, "") for unit in (" %", " decade")))
    stale = sorted(job for job in rows if job in shipped)
    return lacking, stale


def test_every_unpublished_bin_stands_on_the_pending_list():
    text = PENDING.read_text()
    assert pending_differences(text, sweep.extracted("tt"), cards.published("tt")) == ([], [])


def test_an_unpublished_bin_without_its_error_is_found():
    text = "plan:bin:nfet_01v8_lvt/0.15  misses the device gate\n"
    extracted = [("nfet_01v8_lvt", 0.15), ("nfet_01v8", 0.15)]
    lacking, stale = pending_differences(text, extracted, {"nfet_01v8": [0.15]})
    assert lacking == [("nfet_01v8_lvt", 0.15)] and stale == []


def test_a_row_of_a_published_bin_is_found():
    text = "plan:bin:nfet_01v8/0.15  misses the device gate, 6.2 % above threshold\n"
    lacking, stale = pending_differences(text, [("nfet_01v8", 0.15)], {"nfet_01v8": [0.15]})
    assert lacking == [] and stale == [("nfet_01v8", 0.15)]
