import shutil
from pathlib import Path

import pytest

from maklink import datasheet

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def config():
    return datasheet.read_config()


@pytest.fixture
def rows(config):
    return {row.name: row for row in config["rows"]}


def make_run(folder, table="datasheet_table.md", values="datasheet_values.csv"):
    spec = folder / "maklink.sim.model" / "spec"
    spec.mkdir(parents=True)
    if table:
        shutil.copy(CASES / table, spec / "table.md")
    if values:
        shutil.copy(CASES / values, spec / "values.csv")
    return datasheet.Run([spec.parent])


def test_margin_of_a_min_row_in_both_orders(rows):
    row = rows["phase_margin"]
    assert datasheet.worst([68.46, 60.0], row) == pytest.approx((60.0, 5.0))
    assert datasheet.worst([60.0, 68.46], row) == pytest.approx((60.0, 5.0))
    assert datasheet.worst([52.0], row) == pytest.approx((52.0, -3.0))


def test_margin_of_a_max_row_in_both_orders(rows):
    row = rows["cold_start_lock"]
    assert datasheet.worst([2.266, 2.9], row) == pytest.approx((2.9, 0.1))
    assert datasheet.worst([2.9, 2.266], row) == pytest.approx((2.9, 0.1))
    assert datasheet.worst([3.2], row) == pytest.approx((3.2, -0.2))


def test_margin_of_a_two_sided_row_in_both_orders(rows):
    row = rows["loop_bandwidth"]
    # 10.0 is 0.625 above the floor and 15.2 is 0.425 under the ceiling
    assert datasheet.worst([10.0, 15.2], row) == pytest.approx((15.2, 0.425))
    assert datasheet.worst([15.2, 10.0], row) == pytest.approx((15.2, 0.425))
    assert datasheet.worst([9.9, 15.2], row) == pytest.approx((15.2, 0.425))
    assert datasheet.worst([15.2, 9.5], row) == pytest.approx((9.5, 0.125))
    assert datasheet.worst([9.0, 15.2], row) == pytest.approx((9.0, -0.375))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], row)


def test_known_run(config, tmp_path):
    statuses, values = datasheet.read_run(make_run(tmp_path), config)
    assert statuses == {"loop_bandwidth": "met", "phase_margin": "missed", "cold_start_lock": "met",
                        "random_jitter": "not measured", "pump_mismatch": "missed"}
    assert values["loop_bandwidth"]["tt"] == [12.88, 15.2, 11.96]
    assert "random_jitter" not in values

    ran = {"model": {"tt", "ss_cold"}, "pump": {"tt", "ff_hot"}}
    lines = datasheet.results_section(config, statuses, values, datasheet.read_pending(CASES / "datasheet_pending.txt"), "a test run", ran)
    table = {line.split(" | ")[0].strip("| "): line for line in lines if line.startswith("| ")}
    assert "| 15.2 (0.425) | 10 (0.625) | not run |" in table["loop_bandwidth"]
    assert "| 60 (5) | 52 (−3) |" in table["phase_margin"]
    assert table["phase_margin"].endswith("| missed |")
    assert "| 2.9 (0.1) | 2.9 (0.1) |" in table["cold_start_lock"]
    assert "| none | none | not run | not run | not run |" in table["random_jitter"]
    assert table["pump_mismatch"].endswith("| missed (stretch) |")
    assert table["lock"].count("not run") == 5
    text = "\n".join(lines)
    assert "- `random_jitter`: pending, the jitter estimate" in text
    assert "- `phase_margin`: not on the pending list" in text
    assert "- `pump_mismatch`: worst 7.77 % against ≤ 3 %, missed" in text


@pytest.mark.parametrize("table, values", [
    (None, "datasheet_values.csv"),
    ("datasheet_table.md", None),
    ("datasheet_table_garbled.md", "datasheet_values.csv"),
    ("datasheet_table_other_limit.md", "datasheet_values.csv"),
    ("datasheet_table.md", "datasheet_values_garbled.csv"),
    ("datasheet_table.md", "datasheet_values_short.csv"),
])
def test_missing_or_garbled_tables_fail(config, tmp_path, table, values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(make_run(tmp_path, table, values), config)


def test_empty_table_fails(config, tmp_path):
    run = make_run(tmp_path)
    (run.folders[0] / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(run, config)


def test_pending_reason():
    entries = [("maklink:spec:random_jitter", "not built"), ("maklink:spec:logic_*", "no flow"), ("case_x", "own")]
    assert datasheet.pending_reason(entries, "random_jitter") == "not built"
    assert datasheet.pending_reason(entries, "logic_routing") == "no flow"
    assert datasheet.pending_reason(entries, "lock") is None


def test_runs_read_as_one(config, tmp_path):
    first = make_run(tmp_path / "a").folders[0]
    second = tmp_path / "b" / "maklink.sim.pfd" / "spec"
    second.mkdir(parents=True)
    (second / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| whole UP and DN overlap at zero phase error, into the pump's gate load | at most 100 | 70.236 | ps "
        "| tt | 70.236 | 70.236 | met on the schematic |\n")
    (second / "values.csv").write_text("row,where,value,unit,netlist\npfd_overlap,tt,70.2363,ps,schematic\n")
    run = datasheet.Run([first, second.parent])
    statuses, values = datasheet.read_run(run, config)
    assert statuses["pfd_overlap"] == "met" and statuses["phase_margin"] == "missed"
    assert run.label("test") == ("`signoff sim signoff/maklink.toml model` and "
                                 "`signoff sim signoff/maklink.toml pfd` at revision test")
    with pytest.raises(datasheet.DatasheetError, match="more than one"):
        datasheet.read_run(datasheet.Run([first, first]), config)


def test_run_command():
    assert datasheet.run_command("build/signoff/maklink") == "signoff run signoff/maklink.toml"
    assert datasheet.run_command("x/maklink.sim.pfd+vco") == "signoff sim signoff/maklink.toml pfd vco"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_command("build/signoff/nokit")


def test_pins_of_the_top_level():
    table = {pin: (direction, function) for pin, direction, function in datasheet.pins()}
    assert table["band[3:0]"][0] == "in"
    assert table["icp[5:0]"][0] == "in"
    assert table["vforce[1:0] (vf1, vf0)"][0] == "in"
    assert table["clk_out"][0] == "out"
    assert table["start"][0] == "in"
    assert table["ring_en"][0] == "in"
    assert len(table) == 13


def test_block_area():
    area = datasheet.block_area(CASES / "area_block.sp")
    # 4 fins by one gate and 2 fins by two gates, each fin 27 by 54 nm
    assert area["devices"] == 2
    assert area["fins"] == 6
    assert area["device_um2"] == pytest.approx(8 * 0.027 * 0.054)
    # 1 pF at 2 fF/um2, and the wire load left out
    assert area["cap_pf"] == pytest.approx(1.0)
    assert area["cap_um2"] == pytest.approx(500.0)


def test_flow_figures(config, tmp_path):
    run = make_run(tmp_path)
    assert datasheet.flow_figures(run, config, {}) is None
    log = run.folders[0] / "spec" / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("setup_slack_ns = 0.12\ncell_count = 412\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_figures(run, config, {})
    log.write_text("area_um2 = 210.5\ncell_count = 412\ncpu_s = 30\n")
    assert datasheet.flow_figures(run, config, {}) == {"area_um2": 210.5, "cell_count": 412}


def test_plots_of_parts_not_run_are_named(config, tmp_path):
    run = make_run(tmp_path)
    images = tmp_path / "img"
    images.mkdir()
    (images / "datasheet_duty.png").write_bytes(b"stale")
    assert datasheet.make_plots(run, config, {}, images, "a test run") == {}
    assert not (images / "datasheet_duty.png").exists()


def test_a_plot_whose_bench_ran_needs_its_input(config, tmp_path):
    run = make_run(tmp_path)
    (run.folders[0] / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(RuntimeError, match="cold_n14"):
        datasheet.make_plots(run, config, {}, tmp_path / "img", "a test run")


def test_main_fails_without_a_table(tmp_path):
    run = make_run(tmp_path, table=None)
    with pytest.raises(datasheet.DatasheetError, match="table.md"):
        datasheet.main(["--run", str(run.folders[0]), "--revision", "test", "--out", str(tmp_path / "sheet.md"),
                        "--images", str(tmp_path / "img")])


def test_rows_that_share_their_words_follow_the_configuration(config):
    # lock_typical comes before lock in the limits, and both read the same words
    statuses = datasheet.read_table(CASES / "datasheet_table_lock_rows.md", config["rows"])
    assert statuses == {"lock_typical": "met", "lock": "missed"}
    with pytest.raises(datasheet.DatasheetError, match="listed twice"):
        datasheet.read_table(CASES / "datasheet_table_lock_thrice.md", config["rows"])


def supply_run(folder, benches):
    spec = folder / "maklink.sim.vco+model" / "spec"
    for bench, corners in benches.items():
        for corner, case in corners.items():
            (spec / bench / corner).mkdir(parents=True)
            if case:
                shutil.copy(CASES / case, spec / bench / corner / "command.log")
    return datasheet.Run([spec.parent])


def test_supply_section(tmp_path):
    # the least tolerated noise is the worst N's (N = 14 here), whichever line comes first
    run = supply_run(tmp_path, {"vco": {"tt": "datasheet_supply_vco.log", "ss_hot": "datasheet_supply_vco.log"},
                                "model": {"tt": "datasheet_supply_model.log"}})
    lines = datasheet.supply_section(run, ["tt", "ss_cold", "ss_hot"], "test")
    rows = {line.split(" | ")[0].strip("| "): line for line in lines if line.startswith("| ")}
    assert rows["tt"] == "| tt | 10 | 9.5 | 8 | 6.25 | 5 | 0.125 |"
    assert rows["ss_hot"] == "| ss_hot | 10 | not run | not run | not run | not run | not run |"
    assert "ss_cold" not in rows
    text = "\n".join(lines)
    assert "`signoff sim signoff/maklink.toml vco model` at revision test" in text


def test_supply_section_with_a_figure_missing(tmp_path):
    run = supply_run(tmp_path, {"model": {"tt": "datasheet_supply_vco.log"}})
    rows = [line for line in datasheet.supply_section(run, ["tt"], "test") if line.startswith("| tt")]
    assert rows == ["| tt | not run | none | none | none | none | none |"]


def test_supply_section_needs_each_log(tmp_path):
    run = supply_run(tmp_path, {"vco": {"tt": None}})
    with pytest.raises(datasheet.DatasheetError, match="command.log"):
        datasheet.supply_section(run, ["tt"], "test")
    (run.folders[0] / "spec" / "vco" / "tt" / "command.log").write_text("kvdd_mhz_per_mv = fast\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_section(run, ["tt"], "test")


def test_supply_section_of_a_run_without_either_bench(tmp_path):
    run = make_run(tmp_path)
    assert datasheet.supply_section(run, ["tt"], "test")[2].startswith("Not run.")


def test_rejection_plot_of_a_supply_run(config, tmp_path):
    corner = tmp_path / "maklink.sim.supply" / "spec" / "supply" / "tt"
    corner.mkdir(parents=True)
    shutil.copy(CASES / "supply_rejection_good.csv", corner / "supply_rejection.csv")
    run = datasheet.Run([tmp_path / "maklink.sim.supply"])
    captions = datasheet.make_plots(run, config, {}, tmp_path / "img", "test")
    assert list(captions) == ["rejection"]
    assert (tmp_path / "img" / "datasheet_rejection.png").is_file()
    assert "`signoff sim signoff/maklink.toml supply` at revision test" in captions["rejection"]

    lines = datasheet.plots_section(captions)
    assert "![Ring supply rejection](img/datasheet_rejection.png)" in lines
    assert "Not run. The supply bench is not part of this run." in datasheet.plots_section({})

    (corner.parent / "ss_hot").mkdir()
    with pytest.raises(RuntimeError, match="ss_hot"):
        datasheet.make_plots(run, config, {}, tmp_path / "img", "test")
