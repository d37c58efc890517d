"""Core results report."""

import json
import shutil
from pathlib import Path

import pytest

from dibtap.core_report import ReportError, read_values, report

CORNERS = ("tt", "ff_hot")


def build_of(tmp_path, values_text=None):
    """A build folder with the three result files the report reads."""
    spec = tmp_path / "signoff" / "sitap" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},x,schematic" for corner in CORNERS
                                                 for row, value in (("transmission_error", 0.1), ("quiescent_current", 33.5),
                                                                    ("powerdown_current", 0.2), ("thd", -58.5),
                                                                    ("settling", 30.0), ("enable_time", 1.5),
                                                                    ("snr", 61.3))]
    lines += [f"coefficient_inl,tt sample {sample},{value},LSB,schematic" for sample, value in ((1, 0.05), (2, 0.12), (3, 0.08))]
    (spec / "values.csv").write_text(values_text if values_text is not None else "\n".join(lines) + "\n")
    (tmp_path / "core").mkdir()
    dc = {corner: {"half_a_ua": 9.8, "half_b_ua": 9.9, "cpu_s": 5.0} for corner in CORNERS}
    (tmp_path / "core" / "report.json").write_text(json.dumps({"benches": {"core_dc": dc}}))
    (tmp_path / "predict").mkdir()
    rows = [{"corner": corner, "figure": "quiescent_ua", "predicted": 10.0} for corner in CORNERS]
    (tmp_path / "predict" / "table.json").write_text(json.dumps({"rows": rows}))
    tap = {"a1_end_ns": 0.5, "p1_end_ns": 1.7, "p2_end_ns": 3.6, "p1_to_p2_gap_ns": 2.9, "p2_to_p1_gap_ns": 0.8,
           "gate_rise_ns": 1.3, "gate_fall_ns": 0.9, "gate_b_rise_ns": 1.2, "gate_b_fall_ns": 0.9, "skew_on_ns": -0.02,
           "skew_off_ns": 0.05, "clk_ua": 3.1, "drv_ua": 0.9}
    (tmp_path / "clock").mkdir()
    (tmp_path / "clock" / "report.json").write_text(json.dumps({"corners": {corner: {"taps": {"low": tap, "high": tap}}
                                                                           for corner in CORNERS}}))
    (tmp_path / "logic").mkdir()
    logic = {corner: {"setup_to_clk_ns": -0.05, "hold_to_clk_ns": 0.59, "supply_ua": 11.4} for corner in CORNERS}
    (tmp_path / "logic" / "report.json").write_text(json.dumps({"corners": logic}))
    return tmp_path


def test_report_gives_every_corner(tmp_path):
    print("writing the report from two corners of stand-in results")
    text = report(build_of(tmp_path), "command", "abc1234")
    print(text)
    assert "at commit abc1234" in text
    assert "| ff_hot | 0.100 | 33.50 | 0.200 | -58.5 | 30.0 | 1.500 | 61.30 | 9.800 / 9.900 | 20.00 | 13.80 |" in text
    assert "3 mismatch samples at tt: worst 0.120 LSB (tt sample 2), mean 0.083 LSB, best 0.050 LSB (tt sample 1)" in text
    assert "| tt | -0.05 | 0.59 | 1.20 | 0.90 | 2.90 | 0.80 | 0.90 to 1.30 | 0.05 | 15.4 |" in text


def test_missing_result_file_fails(tmp_path):
    build = build_of(tmp_path)
    (build / "predict" / "table.json").unlink()
    print("writing the report without the prediction table")
    with pytest.raises(ReportError, match="no .*table.json"):
        report(build, "command", "abc1234")


def test_garbled_values_fail(tmp_path):
    print("reading a values.csv with a value that is not a number")
    build = build_of(tmp_path, "row,where,value,unit,netlist\ntransmission_error,tt,abc,%,schematic\n")
    with pytest.raises(ReportError, match="unreadable line"):
        read_values(build / "signoff" / "sitap" / "spec" / "values.csv")


def test_corner_missing_from_signoff_fails(tmp_path):
    text = "row,where,value,unit,netlist\n" + "\n".join(
        f"{row},tt,1.0,x,schematic" for row in ("transmission_error", "quiescent_current", "powerdown_current"))
    print("writing the report when signoff measured only tt")
    with pytest.raises(ReportError, match="no transmission_error at ff_hot"):
        report(build_of(tmp_path, text + "\n"), "command", "abc1234")


def test_report_without_inl_samples_fails(tmp_path):
    build = build_of(tmp_path)
    values = build / "signoff" / "sitap" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("coefficient_inl")))
    print("writing the report from values without coefficient_inl")
    with pytest.raises(ReportError, match="no coefficient_inl"):
        report(build, "command", "abc1234")
