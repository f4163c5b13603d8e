# Datasheet performance table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import performance  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop peaking | at most 1.5 | 1.09 | dB | slow | 0.96 | 1.09 | met |
| jitter, stretch | at most 1200 | 254 | fs | typ | 254 | 254 | met on the schematic (stretch) |
"""

VALUES = "row,where,value,unit,netlist\npeaking,slow,1.09,dB,x\npeaking,typ,0.96,dB,x\n"

ROWS = [{"name": "peaking", "figure": "model.peaking_db", "max": 1.5, "unit": "dB", "about": "closed-loop peaking"},
        {"name": "jitter_stretch", "figure": "noise.jitter_fs", "max": 1200, "unit": "fs",
         "about": "jitter, stretch", "stretch": True}]


def write(tmp_path, table=TABLE, values=VALUES):
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "values.csv").write_text(values)
    return performance.read_table(tmp_path / "table.md"), performance.read_typical(tmp_path / "values.csv")


def test_rows_carry_the_run_worst_typical_and_source(tmp_path):
    table, typical = write(tmp_path)
    text = performance.render(ROWS, table, typical, "run A")
    assert "from run A" in text
    peaking = text.split("``peaking``")[1].split("* -")[0]
    assert "at most 1.5 dB" in peaking and "0.96" in peaking and "1.09 dB" in peaking and "slow" in peaking
    assert "model, ``model``" in peaking
    assert "met (stretch)" in text.split("``jitter_stretch``")[1]


def test_limits_read_both_ends():
    assert performance.limit_text({"min": 2.5, "max": 10, "unit": "MHz"}) == "2.5 to 10 MHz"
    assert performance.limit_text({"min": 20, "unit": "ps"}) == "at least 20 ps"
    assert performance.limit_text({"unit": "mW"}) == "reported"


def test_a_row_missing_from_the_run_fails(tmp_path):
    table, typical = write(tmp_path, table=TABLE.replace("| closed-loop peaking |", "| other |"))
    with pytest.raises(ValueError, match="peaking is missing"):
        performance.render(ROWS, table, typical, "run A")


def test_a_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError):
        write(tmp_path, table="| Row | Worst |\n|---|---|\n| a | b | c |\n")
    with pytest.raises(ValueError, match="no table"):
        write(tmp_path, table="nothing here\n")


def test_pending_rows_are_marked(tmp_path):
    table, typical = write(tmp_path, table=TABLE.replace("| 1.09 | dB | slow | 0.96 | 1.09 | met |",
                                                          "| 1.09 | dB | slow | 0.96 | 1.09 | missed on the schematic |"))
    (tmp_path / "pending").write_text("# open\npll:spec:peaking   1.09 dB\nflow  not built\n")
    text = performance.render(ROWS, table, typical, "run A", performance.pending_rows(tmp_path / "pending"))
    assert "     - missed, pending" in text.split("``peaking``")[1].split("* -")[0]


def test_a_miss_in_a_state_no_bench_runs_is_stated(tmp_path):
    table, typical = write(tmp_path, table=TABLE.replace("| closed-loop peaking |", "| thick oxide |"))
    rows = [dict(ROWS[0], name="soa_hv_max", about="thick oxide"), ROWS[1]]
    text = performance.render(rows, table, typical, "run A", {"soa_hv_max"})
    status = text.split("``soa_hv_max``")[1].split("* -")[0].rstrip().splitlines()[-1]
    assert status.startswith("     - met, pending; missed at the fall of ``filt_short``")
