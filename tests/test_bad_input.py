# ----------------------------------------------------------------------------
# test_bad_input.py  Steps fed bad input stop and keep what was built
# ----------------------------------------------------------------------------

import json
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from postcorner import cards, configuration, devices, fits, liberty, logic, runner, spice
from postcorner.__main__ import HELP, main
from postcorner.liberty import LibertyError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases"
INVERTER  = "sky130_fd_sc_hd__inv_2"
CORNER    = "tt_025C_1v80"
TABLES    = ("csv.gz", "json")


# ---- Helpers -----------------------------------------------------------------

@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build tree of its own: the published cards, run folders, cache and
    characterisation tables of inv_2 that a failed step must leave in place."""
    built = tmp_path / "cards"
    shutil.copytree(cards.BUILT / "tt", built / "tt")
    monkeypatch.setattr(cards, "BUILT", built)
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(configuration, "CHAR", tmp_path / "char")
    monkeypatch.setattr(liberty, "LIB", tmp_path / "lib")
    for name in (CORNER, "tt_100C_1v80"):
        folder = tmp_path / "char" / name
        folder.mkdir(parents=True)
        for suffix in TABLES:
            (folder / f"{INVERTER}.{suffix}").write_bytes(f"earlier {name} {suffix}\n".encode())
    return tmp_path


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def characterise(capsys):
    code = main(["characterise", "--cell", INVERTER, "-j", "1"])
    return code, capsys.readouterr().err


def fits_copy(tmp_path, monkeypatch):
    folder = tmp_path / "fits"
    shutil.copytree(fits.FITS, folder, ignore=shutil.ignore_patterns("*.lock", "*.claim"))
    monkeypatch.setattr(fits, "FITS", folder)
    return folder


def record_of(drop=(), **changes):
    """A characterisation record of inv_2 at tt_025C_1v80 with every field liberty reads."""
    record = {"cell": INVERTER, "corner": CORNER, "vdd": 1.8, "temp": 25,
              "function": {"result": "pass", "text": {"Y": "(!A)"}}, "models": ".include card.spice",
              "thresholds": {key: 0.5 for key in liberty.kit.THRESHOLDS}}
    record.update(changes)
    return json.dumps({key: value for key, value in record.items() if key not in drop})


def one_line(err):
    lines = [line for line in err.splitlines() if line.strip()]
    assert "Traceback" not in err, err
    assert len(lines) == 1, err
    return lines[0]


# ---- A step that cannot run ---------------------------------------------------

def test_characterise_without_ngspice_stops_and_keeps_the_tables(build, capsys, monkeypatch):
    before = snapshot(build / "char")
    monkeypatch.setenv("PATH", str(build / "no_tools"))
    spice.ngspice_version.cache_clear()
    try:
        code, err = characterise(capsys)
    finally:
        spice.ngspice_version.cache_clear()
    assert code == 1
    assert "ngspice is not on PATH" in err
    assert "function check" not in err
    assert snapshot(build / "char") == before
    assert [path.name for path in (build / "runs").iterdir()] == [".claims"], \
        "empty run folders were left behind"


def lmin_above_lmax(text):
    first = re.search(r"lmin=(\S+)(\s+\+?\s*)lmax=(\S+)", text)
    assert first, "the first bin of the nfet_01v8 card gives no lmin and lmax"
    return text.replace(first.group(0), f"lmin={first.group(3)}{first.group(2)}lmax={first.group(1)}", 1)


def vth0_nan(text):
    first = re.search(r"vth0=(\S+)", text)
    assert first, "the nfet_01v8 card gives no vth0"
    return text.replace(first.group(0), "vth0=nan", 1)


@pytest.mark.parametrize("edit", [lmin_above_lmax, vth0_nan])
def test_characterise_with_a_card_that_ngspice_rejects_stops_and_keeps_the_tables(build, capsys,
                                                                                  edit):
    card = build / "cards" / "tt" / "nfet_01v8.spice"
    card.write_text(edit(card.read_text()))
    before = snapshot(build / "char")

    code, err = characterise(capsys)
    assert code == 1
    assert "truth" in err, err
    assert "function check" not in err
    assert snapshot(build / "char") == before
    log = re.search(r"see (\S+truth\.log)", err)
    assert log and Path(log.group(1)).is_file(), "the log that the message names was removed"
    assert Path(log.group(1)).is_relative_to(build / "failed" / "characterise"), err

    # the next step removes the dead run folders, never the failed step's
    with runner.Pool(1, name="sweep"):
        pass
    assert main(["cards"]) == 0
    assert Path(log.group(1)).is_file(), "the next step removed the log that the message names"
    assert [path.name for path in (build / "runs").iterdir()] == [".claims"]


def test_liberty_with_an_unreadable_table_keeps_the_earlier_library(build, capsys):
    target = liberty.library_path(CORNER)
    target.parent.mkdir(parents=True)
    target.write_text("earlier library\n")
    configuration.record_path(CORNER, INVERTER).write_text(record_of())

    assert main(["liberty", "--at", CORNER, "--cell", INVERTER]) == 1
    err = capsys.readouterr().err
    assert f"{INVERTER}.csv.gz: unreadable" in err
    assert target.read_text() == "earlier library\n"


# ---- A cell that cannot be characterised ------------------------------------------

@pytest.mark.parametrize("function, vector, reason", [
    ("(A)", "Y is 1.800 V (reads 1) at A=0, the function gives 0", "fails its function check"),
    ("1", "Y is 0.000 V (reads 0) at A=1, the function gives 1", "fails its function check")])
def test_wrong_function_stops_characterise_and_liberty_and_keeps_tables_and_libraries(
        build, capsys, monkeypatch, function, vector, reason):
    cells = build / "cells.toml"
    cells.write_text(configuration.CELLS.read_text().replace('{ Y = "(!A)" }', f'{{ Y = "{function}" }}', 1))
    monkeypatch.setattr(configuration, "CELLS", cells)
    for name in (CORNER, "tt_100C_1v80"):
        library = liberty.library_path(name)
        library.parent.mkdir(parents=True)
        library.write_text(f"earlier library of {name}\n")
    tables, libraries = snapshot(build / "char"), snapshot(build / "lib")

    assert main(["characterise", "--cell", INVERTER, "-j", "1"]) == 1
    line = capsys.readouterr().err.strip().splitlines()[-1]
    assert re.fullmatch(rf"postcorner characterise: {INVERTER} at {CORNER} fails its function "
                        rf"check: {re.escape(vector)}( \(and \d+ more vectors\))?", line), line
    error = configuration.error_path(CORNER, INVERTER)
    assert error.read_text().splitlines()[0] == line.removeprefix("postcorner characterise: ")
    assert {path: data for path, data in snapshot(build / "char").items()
            if path.name.endswith(TABLES)} == tables

    assert main(["liberty"]) == 1
    assert reason in one_line(capsys.readouterr().err)
    assert snapshot(build / "lib") == libraries
    assert {path: data for path, data in snapshot(build / "char").items()
            if path.name.endswith(TABLES)} == tables


# ---- Worker count -------------------------------------------------------------------

@pytest.mark.parametrize("jobs", ["0", "-3"])
def test_a_worker_count_below_one_stops_the_step(build, capsys, jobs):
    before = snapshot(build)
    assert main(["cards", "-j", jobs]) == 1
    assert one_line(capsys.readouterr().err) == (
        f"postcorner cards: -j {jobs}: the worker count must be a whole number of at least 1")
    assert snapshot(build) == before


def test_one_worker_passes_without_a_word(build, capsys):
    assert main(["cards", "-j", "1"]) == 0
    assert "-j" not in capsys.readouterr().err


def test_more_workers_than_cores_say_how_many_run(build, capsys, monkeypatch):
    # characterise stops on the missing ngspice after the count is said
    monkeypatch.setattr(runner, "cores", lambda: 2)
    monkeypatch.setenv("PATH", str(build / "no_tools"))
    spice.ngspice_version.cache_clear()
    try:
        assert main(["characterise", "--cell", INVERTER, "-j", "3"]) == 1
        assert ("postcorner characterise: -j 3 is more than the 2 cores this process may use, so "
                "2 workers run") in capsys.readouterr().err
        assert main(["characterise", "--cell", INVERTER, "-j", "2"]) == 1
        assert "cores" not in capsys.readouterr().err
    finally:
        spice.ngspice_version.cache_clear()


def test_a_step_that_runs_no_workers_says_nothing_of_them(build, capsys, monkeypatch):
    monkeypatch.setattr(runner, "cores", lambda: 2)
    assert main(["cards", "-j", "64"]) == 0
    assert "cores" not in capsys.readouterr().err


def test_a_worker_count_that_is_no_number_is_refused(capsys):
    with pytest.raises(SystemExit) as done:
        main(["cards", "-j", "two"])
    assert done.value.code == 2
    assert "invalid int value: 'two'" in capsys.readouterr().err


# ---- Cards --------------------------------------------------------------------

def test_cards_of_a_fit_cut_in_half_name_its_line_and_keep_the_old_set(build, capsys, monkeypatch):
    folder = fits_copy(build, monkeypatch)
    path = folder / "tt" / "pfet_01v8_hvt.json"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    before = snapshot(build / "cards")

    assert main(["cards"]) == 1
    line = one_line(capsys.readouterr().err)
    assert re.search(rf"{re.escape(str(path))}:\d+:\d+: ", line), line
    assert snapshot(build / "cards") == before


def fitted_vth0(text):
    """The text of stage 1's fitted VTH0 of bin 0.15, which the card writer
    reads; a seed or start record of the same bin holds other values."""
    value = json.loads(text)["bins"]["0.15"]["stages"]["1"]["values"]["vth0"]
    found = f'"vth0": {json.dumps(value)}'
    assert found in text, "the pfet_01v8_hvt fit holds no stage 1 vth0"
    return found


@pytest.mark.parametrize("written", ['"nan"', "NaN", "Infinity", '"0.5"', "null"])
def test_cards_of_a_value_that_is_no_finite_number_name_flavour_bin_and_parameter(
        build, capsys, monkeypatch, written):
    folder = fits_copy(build, monkeypatch)
    path = folder / "tt" / "pfet_01v8_hvt.json"
    text = path.read_text()
    path.write_text(text.replace(fitted_vth0(text), f'"vth0": {written}'))
    before = snapshot(build / "cards")

    assert main(["cards"]) == 1
    line = one_line(capsys.readouterr().err)
    assert "pfet_01v8_hvt bin" in line and "parameter vth0" in line, line
    assert "not a finite number" in line
    assert snapshot(build / "cards") == before


def test_cards_replace_the_old_set_whole(build, capsys, monkeypatch):
    stale = build / "cards" / "tt" / "nfet_g5v0d10v5.spice"
    stale.write_text("* a card of a flavour that is not published\n")
    assert main(["cards"]) == 0
    capsys.readouterr()
    names = sorted(path.name for path in (build / "cards" / "tt").iterdir())
    assert names == sorted(f"{flavour}.spice" for flavour in cards.published("tt"))
    assert sorted(path.name for path in (build / "cards").iterdir()) == ["tt"]


@pytest.mark.parametrize("kind", ["file", "link"])
def test_cards_over_a_file_where_the_set_belongs_leave_no_stray(build, capsys, kind):
    shutil.rmtree(build / "cards" / "tt")
    if kind == "file":
        (build / "cards" / "tt").write_text("a file where the card set belongs\n")
    else:
        (build / "cards" / "tt").symlink_to(build / "nowhere")
    assert main(["cards"]) == 0
    capsys.readouterr()
    assert [path.name for path in (build / "cards").iterdir()] == ["tt"]
    assert len(list((build / "cards" / "tt").glob("*.spice"))) == len(cards.published("tt"))


def test_cards_remove_the_partial_and_old_sets_of_a_killed_run(build, capsys):
    for name in ("tt.partial99999", "tt.old99998"):
        (build / "cards" / name).mkdir()
        (build / "cards" / name / "nfet_01v8.spice").write_text("* a set of a killed run\n")
    (build / "cards" / "tt.old99997").write_text("a plain file of a killed run\n")
    assert main(["cards"]) == 0
    capsys.readouterr()
    assert [path.name for path in (build / "cards").iterdir()] == ["tt"]


# ---- Output folders in the way --------------------------------------------------------

@pytest.mark.parametrize("kind", ["file", "link"])
def test_validate_with_a_file_where_its_report_folder_belongs_stops_before_any_deck(
        build, capsys, monkeypatch, kind):
    from postcorner import validation
    blocked = build / "reports"
    if kind == "file":
        blocked.write_text("a file where the report folder belongs\n")
    else:
        blocked.symlink_to(build / "nowhere")
    monkeypatch.setattr(validation, "REPORT", blocked / "validation.md")
    monkeypatch.setattr(validation, "SAMPLE_REPORT", blocked / "validation_sample.md")
    monkeypatch.setattr(spice, "_ngspice", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    assert main(["validate", "-j", "1"]) == 1
    what = "a file" if kind == "file" else "a link to nothing"
    assert one_line(capsys.readouterr().err) == (
        f"postcorner validate: {blocked} is {what} where the folder {blocked} should be; remove it")


def test_liberty_with_a_file_where_its_corner_folder_belongs_stops_on_one_line(build, capsys):
    blocked = liberty.library_path(CORNER).parent
    blocked.parent.mkdir(parents=True)
    blocked.write_text("a file where the corner folder belongs\n")
    configuration.record_path(CORNER, INVERTER).write_text(record_of())
    assert main(["liberty", "--at", CORNER]) == 1
    assert one_line(capsys.readouterr().err) == (
        f"postcorner liberty: {blocked} is a file where the folder {blocked} should be; remove it")
    assert blocked.read_text() == "a file where the corner folder belongs\n"


# ---- Liberty at another supply or temperature --------------------------------

def test_liberty_refuses_tables_of_another_supply_naming_both(build, capsys, monkeypatch):
    corners = build / "corners.toml"
    corners.write_text(configuration.CORNERS.read_text().replace("vdd     = 1.80", "vdd     = 2.5", 1))
    monkeypatch.setattr(configuration, "CORNERS", corners)
    configuration.record_path(CORNER, INVERTER).write_text(record_of())
    target = liberty.library_path(CORNER)

    assert main(["liberty", "--at", CORNER, "--cell", INVERTER]) == 1
    line = one_line(capsys.readouterr().err)
    assert "1.8 V, 25 C" in line and "2.5 V, 25 C" in line, line
    assert not target.exists()


@pytest.mark.parametrize("vdd, temp", [(1.8, 25.0), (1.8 + 5e-10, 25.0), (1.8, 25 - 5e-10)])
def test_tables_at_the_corner_conditions_pass(vdd, temp):
    where = configuration.corner(CORNER)
    liberty.check_conditions("record.json", {"vdd": vdd, "temp": temp}, where)


@pytest.mark.parametrize("record", [
    {"vdd": 1.8 + 2e-9, "temp": 25}, {"vdd": 1.8 - 2e-9, "temp": 25},
    {"vdd": 1.8, "temp": 25 + 2e-9}, {"vdd": 1.8, "temp": 100},
    {"vdd": 1.8}, {"temp": 25}, {"vdd": "1v8", "temp": 25},
    {"vdd": float("nan"), "temp": 25}, {"vdd": 1.8, "temp": float("inf")}])
def test_tables_just_past_or_without_the_corner_conditions_are_refused(record):
    where = configuration.corner(CORNER)
    with pytest.raises(LibertyError, match="record.json"):
        liberty.check_conditions("record.json", record, where)


# ---- Configuration -------------------------------------------------------------

@pytest.mark.parametrize("step", ["sweep", "extract", "cards", "devices", "figures",
                                  "characterise", "liberty", "publish", "compare", "validate"])
def test_unconfigured_process_corner_stops_every_step(build, capsys, step):
    before = snapshot(build)
    assert main([step, "--corner", "ss"]) == 1
    line = one_line(capsys.readouterr().err)
    assert line == (f"postcorner {step}: {configuration.DEVICES}: process corner 'ss' is not "
                    "configured (no [extract.ss] table)")
    assert snapshot(build) == before


def test_unknown_process_corner_stops_the_step(build, capsys):
    assert main(["cards", "--corner", "nokit"]) == 1
    assert one_line(capsys.readouterr().err) == "postcorner cards: unknown process corner 'nokit'"


def test_process_corner_without_a_process_table_is_refused(tmp_path):
    corners = tmp_path / "corners.toml"
    corners.write_text(configuration.CORNERS.read_text().replace("[process.tt]", "[process.other]"))
    with pytest.raises(configuration.CharacteriseError,
                       match=re.escape(f"{corners}: process corner 'tt' is not configured "
                                       "(no [process.tt] table)")):
        configuration.check_process("tt", corners_path=corners)


@pytest.mark.parametrize("name, attribute, step", [
    ("cells.toml", "CELLS", ["liberty", "--at", CORNER]),
    ("corners.toml", "CORNERS", ["characterise", "--cell", INVERTER]),
    ("devices.toml", "DEVICES", ["cards"]),
])
def test_broken_line_of_a_configuration_names_file_line_and_reason(build, capsys, monkeypatch,
                                                                     name, attribute, step):
    source = getattr(configuration, attribute)
    lines = source.read_text().splitlines()
    number = next(i for i, line in enumerate(lines) if line.startswith("[")) + 2
    lines[number - 1] = "function = { Y = \"(!A)\" "
    broken = build / name
    broken.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(configuration, attribute, broken)
    before = snapshot(build / "char")

    assert main(step) == 1
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"postcorner {step[0]}: {broken}:{number}:"), line
    assert snapshot(build / "char") == before


def test_configuration_cut_at_its_end_names_the_last_line(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('active = ["a",\n"b"\n')
    with pytest.raises(configuration.CharacteriseError, match=re.escape(f"{path}:3:1: ")):
        configuration.cells(path=path)


def test_corner_without_its_supply_is_named(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(configuration.CORNERS.read_text().replace("vdd     = 1.80\n", "", 1))
    with pytest.raises(configuration.CharacteriseError,
                       match=re.escape(f"{path}: corner tt_025C_1v80 or its process gives no vdd")):
        configuration.corners(path)


@pytest.mark.parametrize("name, summary, reads, writes", HELP)
def test_each_step_says_what_it_reads_and_writes(capsys, name, summary, reads, writes):
    with pytest.raises(SystemExit) as done:
        main([name, "--help"])
    assert done.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert f"Reads {' '.join(reads.split())}." in text
    assert f"Writes {' '.join(writes.split())}." in text


# ---- Fit files of the wrong shape ------------------------------------------------

def stage_null(fit):
    fit["bins"]["0.15"]["stages"]["3"] = None


def stage_text(fit):
    fit["bins"]["0.15"]["stages"]["3"] = "stage 3"


def bin_without_stages(fit):
    del fit["bins"]["0.15"]["stages"]


def run_null(fit):
    fit["bins"]["0.15"]["stages"]["3"]["run"] = None


def unknown_parameter(fit):
    fit["bins"]["0.15"]["stages"]["1"]["values"]["vth0 x"] = 0.4


@pytest.mark.parametrize("edit, message", [
    (stage_null, "stage 3 of bin 0.15 has no table of values"),
    (stage_text, "stage 3 of bin 0.15 has no table of values"),
    (bin_without_stages, "bin 0.15 has no table of stages"),
    (run_null, "a stage of bin 0.15 names no run"),
    (unknown_parameter, "parameter 'vth0 x' is no fitted BSIM4 parameter"),
])
def test_cards_of_a_fit_of_the_wrong_shape_stop_on_one_line(build, capsys, monkeypatch, edit,
                                                            message):
    folder = fits_copy(build, monkeypatch)
    path = folder / "tt" / "pfet_01v8_hvt.json"
    fit = json.loads(path.read_text())
    edit(fit)
    path.write_text(json.dumps(fit))
    before = snapshot(build / "cards")

    assert main(["cards"]) == 1
    line = one_line(capsys.readouterr().err)
    assert message in line, line
    assert snapshot(build / "cards") == before


@pytest.mark.parametrize("written, message", [
    ("1" + "0" * 400, "parameter vth0 is 1000"),
    ("1e400", "parameter vth0 is inf"),
])
def test_cards_of_a_value_too_large_for_a_float_stop_on_one_line(build, capsys, monkeypatch,
                                                                 written, message):
    folder = fits_copy(build, monkeypatch)
    path = folder / "tt" / "pfet_01v8_hvt.json"
    text = path.read_text()
    path.write_text(text.replace(fitted_vth0(text), f'"vth0": {written}'))

    assert main(["cards"]) == 1
    line = one_line(capsys.readouterr().err)
    assert message in line and "pfet_01v8_hvt bin 0.15 um" in line, line


def test_fit_that_is_not_utf8_names_its_line(build, capsys, monkeypatch):
    folder = fits_copy(build, monkeypatch)
    path = folder / "tt" / "pfet_01v8_hvt.json"
    lines = path.read_bytes().split(b"\n")
    lines[6] = lines[6] + b"\xff"
    path.write_bytes(b"\n".join(lines))

    assert main(["cards"]) == 1
    assert one_line(capsys.readouterr().err).startswith(f"postcorner cards: {path}:7: not UTF-8")


def test_empty_publication_list_stops_cards_and_keeps_the_old_set(build, capsys, monkeypatch,
                                                                   tmp_path):
    path = tmp_path / "devices.toml"
    head, _, tail = configuration.DEVICES.read_text().partition("[publish.tt]")
    path.write_text(head + "[publish.tt]\n")
    monkeypatch.setattr(configuration, "DEVICES", path)
    monkeypatch.setattr(cards.sweep, "CONFIG", path)
    before = snapshot(build / "cards")

    assert main(["cards"]) == 1
    assert "no card is published at process corner tt" in one_line(capsys.readouterr().err)
    assert snapshot(build / "cards") == before


def test_interrupt_between_the_two_renames_waits_until_the_set_is_whole(build, monkeypatch):
    renames = []
    original = Path.rename

    def rename(self, target):
        renames.append(self.name)
        if len(renames) == 1:
            signal.raise_signal(signal.SIGINT)
        return original(self, target)

    monkeypatch.setattr(Path, "rename", rename)
    # a background job of a non-interactive shell starts with SIGINT ignored,
    # so the test sets Python's own handler and restores the one it found
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        with pytest.raises(KeyboardInterrupt):
            cards.run("tt")
    finally:
        signal.signal(signal.SIGINT, previous)
    assert len(renames) == 2
    names = sorted(path.name for path in (build / "cards").iterdir())
    assert names == ["tt"]
    assert len(list((build / "cards" / "tt").glob("*.spice"))) == len(cards.published("tt"))


def test_the_interrupt_test_passes_with_sigint_ignored(tmp_path):
    # as for a background job that a non-interactive shell starts
    name = "tests/test_bad_input.py::test_interrupt_between_the_two_renames_waits_until_the_set_is_whole"
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "--basetemp", str(tmp_path / "base"), name], cwd=ROOT,
                          capture_output=True, text=True,
                          preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_IGN))
    assert done.returncode == 0, done.stdout[-2000:]
    assert signal.getsignal(signal.SIGINT) is not signal.SIG_IGN


# ---- Configuration that parses but is wrong --------------------------------------

def without_width(text):
    return text.replace("w       = 0.65\n", "", 1)


def unknown_published_flavour(text):
    return text.replace("[publish.tt]\n", "[publish.tt]\nnfet_99v9 = [0.15]\n", 1)


def length_as_text(text):
    head, _, tail = text.partition("[publish.tt]")
    return head + "[publish.tt]" + tail.replace("[0.15, 0.18, 0.25, 0.50, 1.00]", '["x"]', 1)


def without_oxide(text):
    head, _, tail = text.partition("[flavour.nfet_01v8]")
    return head + "[flavour.nfet_01v8]" + tail.replace('oxide   = "1v8"\n', "", 1)


def unknown_oxide(text):
    head, _, tail = text.partition("[flavour.pfet_01v8_hvt]")
    return head + "[flavour.pfet_01v8_hvt]" + tail.replace('oxide   = "1v8"', 'oxide   = "3v3"', 1)


def unswept_length(text):
    head, _, tail = text.partition("[publish.tt]")
    return head + "[publish.tt]" + tail.replace("0.15, 0.25", "0.15, 0.30", 1)


@pytest.mark.parametrize("edit, message", [
    (without_width, "[flavour.nfet_01v8] gives no w"),
    (without_oxide, "[flavour.nfet_01v8] gives no oxide"),
    (unknown_oxide, "[flavour.pfet_01v8_hvt]: oxide must be one of 1v8, 5v0"),
    (unknown_published_flavour, "[publish.tt] nfet_99v9: no such flavour"),
    (length_as_text, "[publish.tt] nfet_01v8: lengths must be a list of lengths in um"),
    (unswept_length, "[publish.tt] nfet_01v8_lvt: length 0.3 is not a swept length"),
])
def test_device_configuration_of_the_wrong_shape_stops_every_step(build, capsys, monkeypatch,
                                                                  tmp_path, edit, message):
    path = tmp_path / "devices.toml"
    path.write_text(edit(configuration.DEVICES.read_text()))
    monkeypatch.setattr(configuration, "DEVICES", path)
    for step in ("sweep", "cards", "characterise"):
        assert main([step]) == 1
        line = one_line(capsys.readouterr().err)
        assert line.startswith(f"postcorner {step}: {path}: {message}"), line


def test_function_that_is_no_text_names_the_cell(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(configuration.CELLS.read_text().replace('{ Y = "(!A)" }', "{ Y = 3 }"))
    with pytest.raises(configuration.CharacteriseError,
                       match=re.escape(f"{path}: cell {INVERTER} gives no table of functions")):
        logic.cell(INVERTER, path)


def test_corner_given_twice_is_refused(tmp_path):
    path = tmp_path / "corners.toml"
    text = configuration.CORNERS.read_text()
    path.write_text(text.replace('name    = "tt_100C_1v80"', 'name    = "tt_025C_1v80"', 1))
    with pytest.raises(configuration.CharacteriseError, match="tt_025C_1v80 is given twice"):
        configuration.corners(path)


# ---- Records, figures and folders -------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (b"\xff{}", ":1: not UTF-8 text"),
    (b"[1, 2]", "no table of fields"),
    (record_of(drop=("thresholds",)).encode(), "no thresholds"),
    (record_of(drop=("models",)).encode(), "no models"),
    (record_of(function="pass").encode(), "function is pass, of the wrong kind"),
])
def test_liberty_of_a_record_of_the_wrong_shape_stops_and_keeps_the_library(build, capsys, text,
                                                                             message):
    target = liberty.library_path(CORNER)
    target.parent.mkdir(parents=True)
    target.write_text("earlier library\n")
    configuration.record_path(CORNER, INVERTER).write_bytes(text)

    assert main(["liberty", "--at", CORNER, "--cell", INVERTER]) == 1
    assert message in one_line(capsys.readouterr().err)
    assert target.read_text() == "earlier library\n"


def test_liberty_into_a_folder_it_cannot_make_stops_on_one_line(build, capsys, monkeypatch):
    blocked = build / "blocked"
    blocked.write_text("a file where the library folder should be\n")
    monkeypatch.setattr(liberty, "LIB", blocked / "lib")
    configuration.record_path(CORNER, INVERTER).write_text(record_of())
    configuration.error_path(CORNER, INVERTER).write_text("left out for this test\n")

    assert main(["liberty", "--at", CORNER, "--cell", INVERTER]) == 1
    err = capsys.readouterr().err
    assert "Traceback" not in err and str(blocked) in err.splitlines()[-1], err


@pytest.mark.parametrize("text, message", [
    ('[{"flavour": "nfet_01v8", "length": 0.15, "publ', "unreadable"),
    ("", "unreadable"),
    ('[{"flavour": "nfet_01v8", "length": 0.15, "published": true, "above_pct": NaN, '
     '"below_dec": 0.01, "bulk_dec": 0.01}]', "not finite"),
    ('[{"flavour": "nfet_01v8", "length": 0.15, "published": true, "above_pct": 1.0, '
     '"below_dec": 0.01, "bulk_dec": NaN}]', "not finite"),
    ('[{"flavour": "nfet_01v8", "length": 0.15, "published": true, "above_pct": 1.0, '
     '"below_dec": 0.01}]', "unreadable (KeyError: 'bulk_dec')"),
])
def test_figures_of_a_garbled_file_stop_on_one_line(build, capsys, monkeypatch, text, message):
    monkeypatch.setattr(devices, "FIGURES", build / "devices")
    (build / "devices").mkdir()
    (build / "devices" / "tt.json").write_text(text)

    assert main(["figures"]) == 1
    out = capsys.readouterr()
    assert message in one_line(out.err) and out.out == ""


def test_devices_with_a_stage_without_its_run_stops_before_the_figures_change(build, capsys,
                                                                              monkeypatch):
    folder = fits_copy(build, monkeypatch)
    path = folder / "tt" / "nfet_01v8_lvt.json"
    fit = json.loads(path.read_text())
    del fit["bins"]["1.00"]["stages"]["3"]["run"]
    path.write_text(json.dumps(fit))
    monkeypatch.setattr(devices, "FIGURES", build / "devices")
    (build / "devices").mkdir()
    (build / "devices" / "tt.json").write_text("[]\n")

    assert main(["devices", "-j", "1"]) == 1
    assert "nfet_01v8_lvt.json: a stage of bin 1.00 names no run" in one_line(
        capsys.readouterr().err)
    assert (build / "devices" / "tt.json").read_text() == "[]\n"


# ---- Interrupts ----------------------------------------------------------------

# The step runs in a process of its own with its folders in tmp_path and a
# stand-in ngspice that never ends, so the interrupt finds a run in progress.
INTERRUPTED = """
import shutil
import sys
from pathlib import Path
from postcorner import configuration, fits, runner, spice
from postcorner.__main__ import main
base = Path(sys.argv[1])
runner.RUNS = base / "runs"
spice.CACHE = base / "cache"
configuration.CHAR = base / "char"
fits.FITS = base / "fits"
sys.exit(main(sys.argv[2:]))
"""

STEPS = {
    "characterise": ["characterise", "--cell", INVERTER, "--at", CORNER, "-j", "2"],
    "extract": ["extract", "--flavour", "nfet_01v8", "--length", "0.15", "-j", "2"],
}


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
@pytest.mark.parametrize("step", list(STEPS))
def test_interrupted_step_removes_its_run_folder_and_its_ngspice(tmp_path, step, number):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / "hanging_ngspice", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    shutil.copytree(fits.FITS, tmp_path / "fits", ignore=shutil.ignore_patterns("*.lock", "*.claim"))
    fit_file = tmp_path / "fits" / "tt" / "nfet_01v8.json"
    fit = json.loads(fit_file.read_text())
    del fit["bins"]["0.15"]["stages"]["4"]
    fit_file.write_text(json.dumps(fit))
    env = {"PATH": f"{tools}:/usr/bin:/bin", "PDK_ROOT": str(configuration.kit.root().parent),
           "PYTHONPATH": str(ROOT), "STARTED": str(tmp_path / "started")}
    process = subprocess.Popen([sys.executable, "-c", INTERRUPTED, str(tmp_path), *STEPS[step]],
                               cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    try:
        for _ in range(1200):
            if (tmp_path / "started").is_file() or process.poll() is not None:
                break
            time.sleep(0.05)
        assert (tmp_path / "started").is_file(), "the stand-in ngspice was never started"
        child = int((tmp_path / "started").read_text())
        process.send_signal(number)
        out, err = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
    assert process.returncode == 128 + number, err
    assert f"interrupted by {signal.Signals(number).name}" in err
    assert "Traceback" not in err and "Exception in thread" not in err, err
    assert [path.name for path in (tmp_path / "runs").iterdir()] == [".claims"]
    for _ in range(100):
        if not Path(f"/proc/{child}").exists():
            break
        time.sleep(0.05)
    assert not Path(f"/proc/{child}").exists(), "the simulator under the stand-in still runs"
    assert json.loads(fit_file.read_text()) == fit
    assert not (tmp_path / "char" / CORNER / f"{INVERTER}.error").exists()


# ---- Listed misses ---------------------------------------------------------------

def test_make_test_prints_the_listed_misses_under_their_heading_before_the_suite():
    done = subprocess.run(["make", "--dry-run", "--always-make", "test"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    text = done.stdout
    heading = text.find("listed misses")
    assert heading >= 0, "make test prints no heading over the listed misses"
    assert "not fail the run" in text[heading:text.find("\n", heading)]
    assert heading < text.find("-m miss") < text.find("test suite") < text.find('-m "not miss"')
