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
                                                                    ("powerdown_current", 0.2))]
    (spec / "values.csv").write_text(values_text if values_text is not None else "\n".join(lines) + "\n")
    (tmp_path / "core").mkdir()
    dc = {corner: {"half_a_ua": 9.8, "half_b_ua": 9.9, "cpu_s": 5.0} for corner in CORNERS}
    (tmp_path / "core" / "report.json").write_text(json.dumps({"benches": {"core_dc": dc}}))
    (tmp_path / "predict").mkdir()
    rows = [{"corner": corner, "figure": "quiescent_ua", "predicted": 10.0} for corner in CORNERS]
    (tmp_path / "predict" / "table.json").write_text(json.dumps({"rows": rows}))
    return tmp_path


def test_report_gives_every_corner(tmp_path):
    print("writing the report from two corners of stand-in results")
    text = report(build_of(tmp_path), "command", "abc1234")
    print(text)
    assert "at commit abc1234" in text
    assert "| ff_hot | 0.100 | 33.50 | 0.200 | 9.800 / 9.900 | 20.00 | 13.80 |" in text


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
