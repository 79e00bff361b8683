import json
import pathlib
import shutil

import pytest

from benches import wireload

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/wireload_config.toml"


def case(name):
    return (CASES / name).read_text()


def rows():
    return wireload.read_config(CONFIG)[1]


def fake_run(folder, label, cwire, values="wireload_values.csv", log="wireload_command.log",
             header=None, bench="ring", corner="tt"):
    """A finished signoff sim folder built from the test inputs."""
    run = wireload.Run(bench, corner, label, cwire, folder)
    place = folder / "spec" / bench / (corner if label == "x1" else f"{corner}_cwire_{cwire:g}")
    place.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, place / "command.log")
    (place / "header.spice").write_text(header or f"* {corner}\n.param cwire={cwire:g}\n")
    if values:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    return run


def finished(tmp_path, **changes):
    """A nominal and a doubled tt ring run, read back."""
    nominal = fake_run(tmp_path / "x1", "x1", 1.5e-16, **changes.get("nominal", {}))
    scaled = fake_run(tmp_path / "x2", "x2", 3e-16,
                      **({"log": "wireload_command_x2.log"} | changes.get("scaled", {})))
    return wireload.read_run(nominal, False), wireload.read_run(scaled, True)


# configuration

def test_limits_come_from_the_included_file_and_the_own_rows():
    corners, found = wireload.read_config(CONFIG)
    assert [row["name"] for row in found] == ["coverage_low", "band_overlap", "divider", "ring_floor"]
    ring = wireload.limits(found, "ring", "tt")
    assert [(limit.row, limit.kind, limit.value) for limit in ring] == [
        ("coverage_low", "max", 5.0), ("band_overlap", "min", 5.0), ("ring_floor", "min", 1.0)]
    assert wireload.limits(found, "divider", "tt") == []
    assert [limit.row for limit in wireload.limits(found, "divider", "ss")] == ["divider"]


def test_scaled_cwire_is_the_corners_own_times_the_scale():
    corners, _ = wireload.read_config(CONFIG)
    assert wireload.corner_cwire(corners, "ss") == pytest.approx(2.5e-16)
    runs = wireload.plan(corners, 2.0, ["ring"], ["tt", "ss"])
    cwire = {(run.corner, run.label): run.cwire for run in runs}
    assert cwire[("ss", "x2")] == pytest.approx(5e-16)
    assert cwire[("tt", "x2")] == pytest.approx(3e-16)
    assert cwire[("tt", "x1")] == pytest.approx(1.5e-16)


def test_a_missing_config_fails():
    with pytest.raises(wireload.WireloadError):
        wireload.read_config("tests/cases/wireload_nothing.toml")


def test_a_corner_without_cwire_fails():
    with pytest.raises(wireload.WireloadError):
        wireload.corner_cwire({"tt": {"params": {"rscale": 1.0}}}, "tt")


# margins

def test_min_row_margin_and_its_move(tmp_path):
    nominal, scaled = finished(tmp_path)
    table, problems = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"),
                                       nominal, scaled)
    assert problems == []
    overlap = next(entry for entry in table if entry["row"] == "band_overlap")
    assert overlap["limit_kind"] == "min"
    assert overlap["margin_nominal"] == pytest.approx(5.09)
    assert overlap["margin_scaled"] == pytest.approx(4.5)
    assert overlap["holds"] is True


def test_max_row_margin_and_a_miss_at_the_scaled_load(tmp_path):
    nominal, scaled = finished(tmp_path)
    table, _ = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"), nominal, scaled)
    coverage = next(entry for entry in table if entry["row"] == "coverage_low")
    assert coverage["limit_kind"] == "max"
    assert coverage["nominal"] == pytest.approx(3.36)
    assert coverage["margin_nominal"] == pytest.approx(1.64)
    assert coverage["margin_scaled"] == pytest.approx(-0.2)
    assert coverage["holds"] is False


def test_margin_signs():
    assert wireload.margin("min", 5.0, 10.09) == pytest.approx(5.09)
    assert wireload.margin("max", 5.0, 3.36) == pytest.approx(1.64)
    assert wireload.margin("min", 13, 12) == pytest.approx(-1)
    with pytest.raises(wireload.WireloadError):
        wireload.margin("range", 5.0, 3.0)


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_of_unequal_values_in_both_orders(values):
    assert wireload.worst("min", values) == 3.0
    assert wireload.worst("max", values) == 7.0


def test_worst_of_two_lines_for_one_row(tmp_path):
    nominal, scaled = finished(tmp_path, nominal={"values": "wireload_values_twice.csv",
                                                  "log": "wireload_command_twice.log"})
    table, _ = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"), nominal, scaled)
    found = {entry["row"]: entry["nominal"] for entry in table}
    # coverage_low is a max row and band_overlap a min row, and the lines come in both orders
    assert found["coverage_low"] == pytest.approx(4.1)
    assert found["band_overlap"] == pytest.approx(7.5)


def test_a_printed_figure_without_a_row_has_no_limit(tmp_path):
    nominal, scaled = finished(tmp_path)
    table, problems = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"),
                                       nominal, scaled)
    kvco = next(entry for entry in table if entry["figure"] == "kvco_max_ghz_per_v")
    assert kvco["row"] is None and kvco["limit"] is None and kvco["holds"] is None
    assert kvco["nominal"] == pytest.approx(6.26)
    assert "no limit at this corner" in wireload.format_table(table, 2)


# missing and garbled inputs

def test_values_missing_a_row_fail(tmp_path):
    nominal, scaled = finished(tmp_path, nominal={"values": "wireload_values_missing.csv"})
    _, problems = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"), nominal, scaled)
    assert any("no row band_overlap" in problem for problem in problems)


def test_values_that_the_bench_never_printed_fail(tmp_path):
    nominal, scaled = finished(tmp_path, scaled={"log": "wireload_command.log"})
    _, problems = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"),
                                   nominal, scaled)
    assert any("coverage_low = 5.2, but the bench printed fmin_ghz = [3.36]" in problem
               for problem in problems)


def test_garbled_value_fails():
    with pytest.raises(wireload.WireloadError, match="10.o9"):
        wireload.parse_values(case("wireload_values_garbled.csv"))


def test_garbled_value_fails_the_run(tmp_path):
    nominal, scaled = finished(tmp_path, scaled={"values": "wireload_values_garbled.csv"})
    assert nominal.problem is None
    assert "10.o9" in scaled.problem
    _, problems = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"), nominal, scaled)
    assert problems


def test_garbled_figure_in_the_bench_output_fails():
    with pytest.raises(wireload.WireloadError, match="kvco_max_ghz_per_v"):
        wireload.parse_figures(case("wireload_command_garbled.log"))


def test_figures_of_the_bench_output():
    figures = wireload.parse_figures(case("wireload_command.log"))
    assert figures["overlap_pct"] == [10.09]
    assert figures["ring_cpu_s"] == [220.4]
    assert "ring curves" not in " ".join(figures)


def test_values_without_their_columns_fail():
    with pytest.raises(wireload.WireloadError):
        wireload.parse_values("row,value\ncoverage_low,3.36\n")
    with pytest.raises(wireload.WireloadError):
        wireload.parse_values("")


def test_an_unfinished_bench_is_a_failed_run(tmp_path):
    nominal, _ = finished(tmp_path, nominal={"log": "wireload_command_unfinished.log"})
    assert "ring_cpu_s" in nominal.problem


def test_a_run_without_its_log_fails(tmp_path):
    nominal, _ = finished(tmp_path, nominal={"log": None})
    assert "command.log" in nominal.problem


def test_the_header_must_carry_the_scaled_cwire(tmp_path):
    _, scaled = finished(tmp_path, scaled={"header": "* tt\n.param cwire=1.5e-16\n"})
    assert "cwire" in scaled.problem
    assert wireload.header_cwire(case("wireload_header.spice")) == pytest.approx(3e-16)
    with pytest.raises(wireload.WireloadError):
        wireload.header_cwire("* tt\n.param vdd=0.7\n")


def test_scaled_values_are_taken_from_the_scaled_lines_only(tmp_path):
    nominal, scaled = finished(tmp_path)
    assert nominal.values["coverage_low"] == [3.36]
    assert scaled.values["coverage_low"] == [5.2]


# the whole command on finished folders

def test_table_mode_prints_and_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(wireload, "CONFIG", str(CASES / "wireload_config.toml"))
    folder = tmp_path / "build" / "signoff"
    fake_run(folder / "wireload_ring_tt_x1", "x1", 1.5e-16)
    fake_run(folder / "wireload_ring_tt_x2", "x2", 3e-16, log="wireload_command_x2.log")
    assert wireload.main(["--table", "--bench", "ring", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out
    assert "band_overlap" in printed and "coverage_low misses at tt" in printed
    # the ss runs were never made
    assert wireload.main(["--table", "--bench", "ring", "--corner", "tt", "ss"]) == 1
    assert "0 run folders for ss under build/signoff/wireload_ring_ss_x1" in capsys.readouterr().out


def test_record_keys_are_those_the_datasheet_reads(tmp_path):
    nominal, scaled = finished(tmp_path)
    table, _ = wireload.compare("ring", "tt", wireload.limits(rows(), "ring", "tt"), nominal, scaled)
    keys = {"bench", "row", "figure", "corner", "unit", "nominal", "scaled", "limit_kind", "limit",
            "margin_nominal", "margin_scaled", "holds"}
    assert all(set(entry) == keys for entry in table)
    json.dumps(table)


def test_a_bench_without_a_row_that_cannot_run_is_said_plainly(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(wireload, "CONFIG", str(CASES / "wireload_config.toml"))
    assert wireload.main(["--table", "--bench", "divider", "--corner", "tt"]) == 0
    assert "divider cannot run at tt (x1)" in capsys.readouterr().out
    # where the divider has a row, the same gap fails the study
    assert wireload.main(["--table", "--bench", "divider", "--corner", "ss"]) == 1
