import csv
import json
import shutil
import tomllib
from pathlib import Path

import pytest

from furdrv import docs

CASES = Path(__file__).resolve().parent / "cases" / "docs"


def test_margins_figures_are_read_as_printed():
    figures = docs.read_figures(CASES / "margins_good.log")
    assert figures["margin_pmos_cascode_mv"] == pytest.approx(107.89)
    assert figures["current_drvn_ma"] == pytest.approx(0.17546)
    assert figures["cm_check_mv"] == pytest.approx(-0.085415)


def test_margins_table_keeps_each_corner_in_its_column():
    low = docs.read_figures(CASES / "margins_good.log")
    high = dict(low, margin_pmos_cascode_mv=250.0)
    for order in (["slow_hot", "fast_cold"], ["fast_cold", "slow_hot"]):
        runs = {corner: (low if corner == "slow_hot" else high) for corner in order}
        table = docs.margins_table(runs)
        row = next(line for line in table.splitlines() if line.startswith("| PMOS cascodes"))
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert cells[2 + order.index("slow_hot")] == "108"
        assert cells[2 + order.index("fast_cold")] == "250"
        assert cells[1] == "at least 100"


@pytest.mark.parametrize("case, message", [
    ("margins_garbled.log", "not a number"),
    ("margins_twice.log", "printed twice"),
    ("no_such.log", "missing"),
])
def test_margins_bad_logs_fail(case, message):
    with pytest.raises(docs.ReportError, match=message):
        docs.read_figures(CASES / case)


def test_margins_table_refuses_a_missing_figure():
    runs = {"tt": docs.read_figures(CASES / "margins_missing.log")}
    with pytest.raises(docs.ReportError, match="margin_pmos_load_mv"):
        docs.margins_table(runs)


def crossings_inputs(folder=CASES / "crossings"):
    config = tomllib.loads((folder / "crossings.toml").read_text())
    with open(folder / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))
    return config, values, json.loads((folder / "report.json").read_text())


def test_crossings_rows_carry_limit_result_and_netlist():
    rows = docs.crossings_table(*crossings_inputs())
    assert rows[0] == ("settle", "ff_hot", "23.72 uV", "at most 390 uV", "met", "layout")
    assert rows[3] == ("stb_dm", "ss_hot_rc_low", "59.79 deg", "at least 60 deg", "missed", "layout")


def test_crossings_refuse_a_row_the_report_lacks():
    config, values, report = crossings_inputs()
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][:1]
    with pytest.raises(docs.ReportError, match="pm_differential"):
        docs.crossings_table(config, values, report)


def test_crossings_refuse_a_garbled_value(tmp_path):
    shutil.copytree(CASES / "crossings", tmp_path / "crossings")
    path = tmp_path / "crossings" / "values.csv"
    path.write_text(path.read_text().replace("17.0423", "17.0x4"))
    config, values, report = crossings_inputs(tmp_path / "crossings")
    with pytest.raises(docs.ReportError):
        docs.crossings_table(config, values, report)
