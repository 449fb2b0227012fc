import json

import numpy as np
import pytest

from maklink import datasheet

CASES = datasheet.ROOT / "tests" / "cases"
plots = datasheet.load_plots()


def test_phase_noise_file(tmp_path):
    columns = plots.read_phase_noise(CASES / "phase_noise_good.csv")
    assert columns["frequency_hz"] == pytest.approx([1e5, 1e6, 1e7, 1e8])
    assert columns["vco"][1] == -90
    assert columns["reference"][0] == -110
    assert columns["regulator"][1] == -105
    assert columns["total"][3] == pytest.approx(-129.17)
    assert columns["supply"][2] == -85

    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "phase_noise.csv").write_text((CASES / "phase_noise_good.csv").read_text())
    plots.phase_noise(folder, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_garbled_phase_noise_files(tmp_path):
    with pytest.raises(plots.PlotInputError, match="header"):
        plots.read_phase_noise(CASES / "phase_noise_garbled.csv")
    lines = (CASES / "phase_noise_good.csv").read_text().splitlines()
    cases = {
        "no_comment.csv": lines[1:],
        "falling.csv": lines[:2] + [lines[3], lines[2], lines[4]],
        "ragged.csv": lines[:3] + ["1e6,-90,-100"] + lines[4:],
        "words.csv": lines[:3] + [lines[3].replace("-100", "low")] + lines[4:],
        "no_supply.csv": [lines[0], lines[1].removesuffix(",supply")] + [line.rsplit(",", 1)[0] for line in lines[2:]],
    }
    for name, text in cases.items():
        (tmp_path / name).write_text("\n".join(text) + "\n")
        with pytest.raises(plots.PlotInputError):
            plots.read_phase_noise(tmp_path / name)


def test_missing_inputs_name_the_file(tmp_path):
    for function in (plots.lock, plots.cold_start, plots.phase_noise, plots.duty):
        with pytest.raises(plots.PlotInputError, match="missing plot input"):
            function(tmp_path, tmp_path / "out.png")
    with pytest.raises(plots.PlotInputError, match="vco_table.csv"):
        plots.tuning_corners({"tt": tmp_path / "vco_table.csv"}, tmp_path / "out.png")


def test_rejection_file(tmp_path):
    columns = plots.read_rejection(CASES / "supply_rejection_good.csv")
    assert columns["frequency_hz"] == pytest.approx([1e5, 1e6, 1e7, 1e8, 1e9])
    assert columns["rejection_light_db"][0] == 53.747
    assert columns["rejection_heavy_db"][4] == 36.347

    for corner in ("tt", "ss_hot"):
        (tmp_path / "supply" / corner).mkdir(parents=True)
        (tmp_path / "supply" / corner / "supply_rejection.csv").write_text(
            (CASES / "supply_rejection_good.csv").read_text())
    plots.rejection(tmp_path / "supply", tmp_path / "rejection.png")
    assert (tmp_path / "rejection.png").stat().st_size > 1000


def test_garbled_or_missing_rejection_files(tmp_path):
    with pytest.raises(plots.PlotInputError, match="header"):
        plots.read_rejection(CASES / "supply_rejection_garbled.csv")
    lines = (CASES / "supply_rejection_good.csv").read_text().splitlines()
    (tmp_path / "words.csv").write_text("\n".join(lines[:2] + ["1e6,high,49.7"]) + "\n")
    with pytest.raises(plots.PlotInputError, match="not numbers"):
        plots.read_rejection(tmp_path / "words.csv")

    # a corner that ran without its file
    good = tmp_path / "supply" / "tt" / "supply_rejection.csv"
    good.parent.mkdir(parents=True)
    good.write_text("\n".join(lines) + "\n")
    (tmp_path / "supply" / "ss_cold").mkdir()
    with pytest.raises(plots.PlotInputError, match="missing plot input .*ss_cold"):
        plots.rejection(tmp_path / "supply", tmp_path / "out.png")
    with pytest.raises(plots.PlotInputError, match="no corner folder"):
        plots.rejection(tmp_path / "nothing", tmp_path / "out.png")


def test_band_points_once_each_and_sorted(tmp_path):
    table = tmp_path / "vco_table.csv"
    table.write_text("band,vctrl_v,frequency_ghz,power_mw,duty_pct\n"
                     "5,0.50,4.0669,1.6,49.7\n5,0.20,4.7571,1.7,49.6\n0,0.20,6.7001,1.7,49.5\n5,0.35,4.4391,1.6,49.6\n"
                     "5,0.35,4.4391,1.6,49.6\n")
    points = plots.band_points(table)
    assert list(points) == [0, 5]
    assert points[5] == [(0.2, 4.7571), (0.35, 4.4391), (0.5, 4.0669)]
    table.write_text("band,vctrl,frequency\n5,0.5,4.0\n")
    with pytest.raises(plots.PlotInputError):
        plots.band_points(table)


def test_cold_start_history(tmp_path):
    periods = [{"time": 4e-9 * k, "vctrl": 0.35, "band": 8, "lock": int(k > 2)} for k in range(5)]
    folder = tmp_path / "tt"
    for divide in plots.COLD_START_DIVIDES:
        (folder / f"cold_n{divide}").mkdir(parents=True)
        (folder / f"cold_n{divide}" / "history.json").write_text(json.dumps({"release": 2e-9, "periods": periods}))
    release, table = plots.cold_history(folder / "cold_n16" / "history.json")
    assert release == 2e-9
    assert np.array_equal(table["lock"], [0, 0, 0, 1, 1])
    plots.cold_start(folder, tmp_path / "cold.png")
    assert (tmp_path / "cold.png").is_file()

    (folder / "cold_n18" / "history.json").write_text(json.dumps({"release": 2e-9, "periods": periods[::-1]}))
    with pytest.raises(plots.PlotInputError, match="time not rising"):
        plots.cold_start(folder, tmp_path / "cold.png")


def test_header_vdd(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.param vdd=0.665\n.param cap_scale=1.2\n")
    assert plots.header_vdd(tmp_path) == 0.665
    (tmp_path / "header.spice").write_text(".param cap_scale=1.2\n")
    with pytest.raises(plots.PlotInputError):
        plots.header_vdd(tmp_path)
