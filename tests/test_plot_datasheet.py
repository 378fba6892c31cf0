import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from wesbiq import bench
from wesbiq.trim import CODES, STATES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import RecordError  # noqa: E402

MODEL = ROOT / "tests/cases/plots/model"
EXTRACTED = "* The cells of bench {bench}\n* cap_array, extracted by Magic\n.subckt cap_array top vss\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* cap_array\n.subckt cap_array top vss\n.ends\n"


def make_run(root, bench_name, corner, name, columns, cells=EXTRACTED):
    folder = root / "spec" / bench_name / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells.format(bench=bench_name))
    bench.write_record(folder / name, columns)
    return root


def biquad_db(frequency, f0, q=4.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return 20 * np.log10(np.abs((w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)))


def responses_run(root, states=range(STATES), code=4, corner="tt"):
    frequency = np.geomspace(10e3, 3e6, 400)
    columns = {"state": [], "code": [], "frequency_hz": [], "magnitude_db": []}
    for state in states:
        columns["state"] += [state] * frequency.size
        columns["code"] += [code] * frequency.size
        columns["frequency_hz"] += list(frequency)
        columns["magnitude_db"] += list(biquad_db(frequency, 480e3 / 1.13 ** state))
    return make_run(root, "responses", corner, "responses.csv", columns)


def noise_run(root, density=20e-9):
    frequency = np.geomspace(9.5e3, 3.15e6, 200)
    return make_run(root, "noise", "ss_hot", "noise.csv",
                    {"frequency_hz": frequency, "density_v_rthz": np.full_like(frequency, density)})


def thd_run(root, vout=(0.04, 0.0004, 0.004), vin=0.05, cycles=10):
    time = np.linspace(0, cycles / 300e3, cycles * 100 + 1)
    output = 0.6 + sum(a * np.sin(2 * np.pi * k * 300e3 * time) for k, a in enumerate(vout, 1))
    return make_run(root, "thd", "tt", "thd.csv",
                    {"time_s": time, "vout_v": output, "vin_v": 0.6 + vin * np.sin(2 * np.pi * 300e3 * time)})


# known answers

def test_responses_by_state(tmp_path):
    record = plot_datasheet.load_responses(responses_run(tmp_path), "tt")
    assert record["code"] == 4 and sorted(record["curves"]) == list(range(STATES))
    for state in (0, 19):
        frequency, decibels = record["curves"][state]
        assert frequency[np.argmax(decibels)] == pytest.approx(480e3 / 1.13 ** state, rel=0.01)
        assert max(decibels) == pytest.approx(0.0, abs=0.01)
    assert record["title"] == "responses bench, tt: transistors, extracted array"


def test_noise_total_over_the_band(tmp_path):
    record = plot_datasheet.load_noise(noise_run(tmp_path), "ss_hot")
    assert record["total"] == pytest.approx(20e-9 * math.sqrt(3e6 - 10e3), rel=1e-3)
    assert record["title"] == "noise bench, ss_hot, 300 kHz trim: transistors, extracted array"


def test_thd_spectrum_in_dbc(tmp_path):
    record = plot_datasheet.load_thd(thd_run(tmp_path), "tt")
    assert len(record["levels"]) == 10
    # linear interpolation at 33 points a period of the third harmonic costs it 0.02 dB
    assert record["levels"][:3] == pytest.approx([0.0, -40.0, -20.0], abs=0.05)
    assert record["thd"] == pytest.approx(10 * math.log10(1e-4 + 1e-2), abs=0.05)

    # the swing is read from vin (100 mVpp), not from vout (80 mVpp)
    assert record["swing"] == pytest.approx(0.1, rel=1e-3)


def test_trim_map_by_corner():
    maps = plot_datasheet.load_trim_map(MODEL)
    assert sorted(maps) == ["ss_hot", "tt"]
    assert maps["tt"].shape == (STATES, CODES)
    assert maps["tt"][0, 0] == pytest.approx(480e3)
    assert maps["tt"][19, 7] == pytest.approx(480e3 / 1.13 ** 19 * 1.021 ** 7, rel=1e-5)
    assert maps["ss_hot"][3, 2] == pytest.approx(0.8 * 480e3 / 1.13 ** 3 * 1.021 ** 2, rel=1e-5)


def test_thd_amplitude_by_corner():
    curves = plot_datasheet.load_thd_amplitude(MODEL)
    swing, thd = curves["ss_hot"]
    assert list(swing) == [25, 50, 100, 200, 400]
    assert thd[2] == pytest.approx(-50.0) and thd[4] == pytest.approx(-25.92)


def test_schematic_array_is_named(tmp_path):
    run = make_run(tmp_path, "noise", "ss_hot", "noise.csv", {"frequency_hz": np.geomspace(9e3, 4e6, 50),
                   "density_v_rthz": np.full(50, 1e-8)}, cells=SCHEMATIC)
    assert plot_datasheet.load_noise(run, "ss_hot")["title"].endswith("transistors, schematic array")


def test_extracted_slices_are_named(tmp_path):
    cells = "* The cells\n* ota_quarter, extracted by Magic\n.subckt ota_quarter a b\n.ends\n" + EXTRACTED
    run = make_run(tmp_path, "noise", "ss_hot", "noise.csv", {"frequency_hz": np.geomspace(9e3, 4e6, 50),
                   "density_v_rthz": np.full(50, 1e-8)}, cells=cells)
    assert plot_datasheet.load_noise(run, "ss_hot")["title"].endswith("transistors, extracted array and OTA slices")


# bad records

@pytest.mark.parametrize("cells", [None, "* The cells\n.subckt cap_array top vss\n.ends\n",
                                   "* cap_array\n* ota\n.subckt ota a b\n"])
def test_array_of_unknown_source_fails(tmp_path, cells):
    run = noise_run(tmp_path)
    path = run / "spec/noise/ss_hot/cells.spice"
    if cells is None:
        path.unlink()
    else:
        path.write_text(cells)
    with pytest.raises(RecordError, match="cells|cap_array"):
        plot_datasheet.load_noise(run, "ss_hot")


def test_missing_run_names_the_runs_found(tmp_path):
    noise_run(tmp_path)
    with pytest.raises(RecordError, match=r"no run of the noise bench at tt \(runs found: ss_hot\)"):
        plot_datasheet.load_noise(tmp_path, "tt")


def garble(path, damage):
    text = path.read_text()
    lines = text.splitlines()
    if damage == "empty":
        path.write_text("")
    elif damage == "header only":
        path.write_text(lines[0] + "\n")
    elif damage == "header":
        path.write_text("\n".join([lines[0].replace(",", ";")] + lines[1:]) + "\n")
    elif damage == "short line":
        path.write_text("\n".join(lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:]) + "\n")
    elif damage == "text":
        path.write_text("\n".join(lines[:5] + [lines[5].rsplit(",", 1)[0] + ",abc"] + lines[6:]) + "\n")
    elif damage == "nan":
        path.write_text("\n".join(lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:]) + "\n")
    elif damage == "missing":
        path.unlink()
    elif damage == "binary":
        path.write_bytes(b"\xff\xfe\x00garbage")


DAMAGES = ["empty", "header only", "header", "short line", "text", "nan", "missing", "binary"]


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("kind", ["responses", "noise", "thd"])
def test_garbled_bench_record_fails(tmp_path, kind, damage):
    run, corner = {"responses": (responses_run, "tt"), "noise": (noise_run, "ss_hot"), "thd": (thd_run, "tt")}[kind]
    run(tmp_path)
    garble(tmp_path / "spec" / kind / corner / f"{kind}.csv", damage)
    with pytest.raises(RecordError):
        getattr(plot_datasheet, f"load_{kind}")(tmp_path, corner)


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["trim_map.csv", "thd_amplitude.csv"])
def test_garbled_model_record_fails(tmp_path, name, damage):
    shutil.copytree(MODEL, tmp_path, dirs_exist_ok=True)
    garble(tmp_path / name, damage)
    load = plot_datasheet.load_trim_map if name == "trim_map.csv" else plot_datasheet.load_thd_amplitude
    with pytest.raises(RecordError):
        load(tmp_path)


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "1 codes missing at tt"),
    (lambda lines: lines + [lines[-1]], "given twice"),
    (lambda lines: lines + ["tt,20,0,40000"], "no trim code"),
    (lambda lines: lines + ["tt,0,8,40000"], "no trim code"),
    (lambda lines: lines + ["ff_hot,0,0,500000"], "159 codes missing at ff_hot"),
    (lambda lines: lines[:1] + ["tt,0,0,-480000"] + lines[2:], "is -480000"),
    (lambda lines: lines[:1] + ["tt,0.5,0,480000"] + lines[2:], "is not a int"),
])
def test_incomplete_trim_map_fails(tmp_path, change, message):
    shutil.copy(MODEL / "trim_map.csv", tmp_path)
    rewrite(tmp_path / "trim_map.csv", change)
    with pytest.raises(RecordError, match=message):
        plot_datasheet.load_trim_map(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["ff_hot,100,-50"], "one amplitude"),
    (lambda lines: lines + ["tt,100,-54"], "given twice"),
    (lambda lines: lines + ["tt,-10,-90"], "input swing of -10"),
    (lambda lines: lines + [",10,-90"], "corner is empty"),
])
def test_bad_thd_amplitude_fails(tmp_path, change, message):
    shutil.copy(MODEL / "thd_amplitude.csv", tmp_path)
    rewrite(tmp_path / "thd_amplitude.csv", change)
    with pytest.raises(RecordError, match=message):
        plot_datasheet.load_thd_amplitude(tmp_path)


@pytest.mark.parametrize("states, code, message", [(range(STATES - 1), 4, "missing|0 to 19"),
                                                    (range(1, STATES), 4, "0 to 19"),
                                                    (range(STATES), 8, "fine codes")])
def test_responses_need_every_state_at_one_code(tmp_path, states, code, message):
    responses_run(tmp_path, states, code)
    with pytest.raises(RecordError, match=message):
        plot_datasheet.load_responses(tmp_path, "tt")


def test_responses_at_two_codes_fail(tmp_path):
    responses_run(tmp_path)
    path = tmp_path / "spec/responses/tt/responses.csv"
    rewrite(path, lambda lines: [lines[0], lines[1].replace("0,4,", "0,3,", 1)] + lines[2:])
    with pytest.raises(RecordError, match="fine codes"):
        plot_datasheet.load_responses(tmp_path, "tt")


def test_thd_record_shorter_than_its_window_fails(tmp_path):
    thd_run(tmp_path, cycles=9)
    with pytest.raises(RecordError, match="fewer than 10 cycles"):
        plot_datasheet.load_thd(tmp_path, "tt")


def test_noise_record_short_of_the_band_fails(tmp_path):
    frequency = np.geomspace(10.5e3, 3.15e6, 200)
    make_run(tmp_path, "noise", "ss_hot", "noise.csv", {"frequency_hz": frequency,
                                                        "density_v_rthz": np.full_like(frequency, 1e-8)})
    with pytest.raises(RecordError, match="not inside the record"):
        plot_datasheet.load_noise(tmp_path, "ss_hot")


# the whole script

def arguments(tmp_path):
    responses_run(tmp_path / "responses")
    noise_run(tmp_path / "noise")
    thd_run(tmp_path / "thd")
    return ["--responses", str(tmp_path / "responses"), "tt", "--noise", str(tmp_path / "noise"), "ss_hot",
            "--thd", str(tmp_path / "thd"), "tt", "--model", str(MODEL), "--out", str(tmp_path / "img")]


def test_every_plot_is_drawn_small(tmp_path):
    assert plot_datasheet.main(arguments(tmp_path)) == 0
    names = sorted(path.name for path in (tmp_path / "img").iterdir())
    assert names == ["noise.png", "response.png", "thd_amplitude.png", "thd_spectrum.png", "trim_map.png"]
    for name in names:
        data = (tmp_path / "img" / name).read_bytes()
        assert data.startswith(b"\x89PNG") and 2000 < len(data) < 80000


def test_nothing_is_drawn_when_one_record_is_bad(tmp_path, capsys):
    given = arguments(tmp_path)
    (tmp_path / "thd/spec/thd/tt/thd.csv").write_text("time_s,vout_v,vin_v\n")
    assert plot_datasheet.main(given) == 1
    assert "thd.csv: the record holds a header and no data" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_missing_model_folder_fails(tmp_path, capsys):
    assert plot_datasheet.main(["--model", str(tmp_path / "nowhere"), "--out", str(tmp_path / "img")]) == 1
    assert "trim_map.csv: no such record" in capsys.readouterr().err


def test_no_record_asked_for_fails():
    with pytest.raises(SystemExit):
        plot_datasheet.main([])
