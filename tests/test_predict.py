"""Prediction against ngspice."""

import json
import math
import shutil
from pathlib import Path

import pytest

from dibtap import predict
from dibtap.predict import (
    AGREEMENT_BAND,
    FIGURES,
    PredictError,
    build_deck,
    compare,
    expected_figures,
    phases,
    prediction,
    run_corner,
    simulated_figures,
    transfer_error_pct,
    worst_row,
)
from dibtap.sim import SimulationError, parse_figures
from dibtap.sizing.bias import unit_input_ua
from dibtap.sizing.tables import gate_voltage, transconductance_per_um
from dibtap.sizing_file import load_sizing
from dibtap.spec import load_spec, nominal_corner

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
BUILD = ROOT / "build"
SIZING = BUILD / "sizing" / "tap.json"
NETLIST = BUILD / "netlist" / "sitap_group.spice"
SWITCH_NETLIST = BUILD / "netlist" / "sitap_gsw.spice"
CASES = ROOT / "tests" / "cases" / "predict"
UNITS = 31
INPUT_UA = 0.6452
HAND_TOLERANCE = 0.05
PREDICTED = {"gm_us": 144.0, "quiescent_ua": 10.0, "conductance_error_pct": -0.3, "injection_error_pct": 0.2}


def built(path):
    if not path.is_file():
        pytest.fail(f"no {path}: run make tap first")
    return path


def build_copy(folder, predictions=None):
    """Copy the built sizing and cell netlists into folder, with only the given predictions entered."""
    (folder / "netlist").mkdir(parents=True)
    shutil.copy(built(NETLIST), folder / "netlist")
    shutil.copy(built(SWITCH_NETLIST), folder / "netlist")
    sizing = json.loads(built(SIZING).read_text())
    for point in sizing["corners"].values():
        point.pop("prediction", None)
    for name, values in (predictions or {}).items():
        sizing["corners"][name]["prediction"] = values
    path = folder / "tap.json"
    path.write_text(json.dumps(sizing))
    return path


def rough_predictions():
    return json.loads((CASES / "rough_prediction.json").read_text())


def figures_text():
    return (CASES / "group_predict_tt.txt").read_text()


# Comparison


@pytest.mark.parametrize("ratio", [AGREEMENT_BAND[0] + 1e-4, AGREEMENT_BAND[1] - 1e-4])
def test_ratio_just_inside_the_band_passes(ratio):
    print(f"comparing a simulated 144 uS times {ratio} with a predicted 144 uS")
    found, verdict = compare(144.0, 144.0 * ratio)
    assert found == pytest.approx(ratio) and verdict == "pass"


@pytest.mark.parametrize("ratio", [AGREEMENT_BAND[0] - 1e-4, AGREEMENT_BAND[1] + 1e-4])
def test_ratio_just_outside_the_band_misses(ratio):
    print(f"comparing a simulated 144 uS times {ratio} with a predicted 144 uS")
    assert compare(144.0, 144.0 * ratio)[1] == "miss"


def test_negative_errors_of_the_same_sign_give_a_positive_ratio():
    print("comparing a simulated error of -0.33 % with a predicted -0.3 %")
    ratio, verdict = compare(-0.3, -0.33)
    assert ratio == pytest.approx(1.1) and verdict == "pass"


def test_error_of_the_opposite_sign_misses():
    print("comparing a simulated error of +0.3 % with a predicted -0.3 %")
    ratio, verdict = compare(-0.3, 0.3)
    assert ratio == pytest.approx(-1.0) and verdict == "miss"


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (float("nan"), 1.0), (1.0, float("inf")), (1.0, None),
                                                  ("144", 144.0)])
def test_unusable_figure_fails(predicted, simulated):
    print(f"comparing {simulated!r} with {predicted!r}")
    with pytest.raises(PredictError):
        compare(predicted, simulated)


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_row_counts_a_factor_low_or_high_alike(order):
    rows = [{"corner": "tt", "ratio": order[0]}, {"corner": "ff_hot", "ratio": order[1]}]
    print(f"picking the worst of ratios {order[0]} (tt) and {order[1]} (ff_hot)")
    worst = worst_row(rows)
    assert worst["ratio"] == 0.5 and worst["corner"] == ("tt" if order[0] == 0.5 else "ff_hot")


@pytest.mark.parametrize("order", [(1.19, -0.1), (-0.1, 1.19)])
def test_worst_row_puts_a_sign_change_first(order):
    rows = [{"corner": "tt", "ratio": order[0]}, {"corner": "ss_hot", "ratio": order[1]}]
    print(f"picking the worst of ratios {order[0]} and {order[1]}")
    assert worst_row(rows)["ratio"] == -0.1


def test_transfer_error_by_hand():
    print("checking the differential error of 0.99 and -0.98 uA out for 1 uA in")
    assert transfer_error_pct(0.99, -0.98, 1.0) == pytest.approx(-1.5)


@pytest.mark.parametrize("plus, minus, sign", [(-0.64, -0.64, "plus"), (0.64, 0.64, "minus"), (0.0, -0.64, "plus")])
def test_chain_of_the_wrong_sign_fails(plus, minus, sign):
    print(f"checking chains that delivered {plus} and {minus} uA")
    with pytest.raises(PredictError, match=f"the {sign} chain"):
        transfer_error_pct(plus, minus, INPUT_UA)


# Sizing and figures


def test_prediction_is_read_per_corner():
    sizing = {"corners": {"tt": {"prediction": dict(PREDICTED, quiescent_ua=10, error_pct=-0.1)}}}
    print("reading the prediction at tt")
    assert prediction(sizing, "tt") == PREDICTED


@pytest.mark.parametrize("key", [key for key, _, _ in FIGURES])
def test_missing_prediction_key_fails(key):
    values = dict(PREDICTED)
    del values[key]
    print(f"reading a prediction without {key}")
    with pytest.raises(PredictError, match=f"corners.tt.prediction.{key}"):
        prediction({"corners": {"tt": {"prediction": values}}}, "tt")


@pytest.mark.parametrize("value", ["144", float("nan"), None, True])
def test_unusable_prediction_fails(value):
    print(f"reading a predicted G_m of {value!r}")
    values = dict(PREDICTED, gm_us=value)
    with pytest.raises(PredictError, match="corners.tt.prediction.gm_us"):
        prediction({"corners": {"tt": {"prediction": values}}}, "tt")


def test_printed_figures_give_the_half():
    print("reading the figures of a tt run")
    simulated, unit = simulated_figures(parse_figures(figures_text(), expected_figures()), UNITS, INPUT_UA)
    print(f"  G_m {simulated['gm_us']:.2f} uS, J_AB {simulated['quiescent_ua']:.3f} uA,"
          f" conductance part {simulated['conductance_error_pct']:.4f} %,"
          f" injection part {simulated['injection_error_pct']:.4f} %")
    ideal = 100 * ((0.643223 + 0.643225) / (2 * INPUT_UA) - 1)
    real = 100 * ((0.6374501 + 0.653465) / (2 * INPUT_UA) - 1)
    assert simulated["gm_us"] == pytest.approx(UNITS * 4.459365)
    assert simulated["quiescent_ua"] == pytest.approx(UNITS * 0.3188248)
    assert simulated["conductance_error_pct"] == pytest.approx(ideal)
    assert simulated["injection_error_pct"] == pytest.approx(real - ideal)
    assert unit["error_pct_sitap_gsw"] == pytest.approx(real)


@pytest.mark.parametrize("line, garbled", [
    ("gm_us_unit = 4.459365e+00", "gm_us_unit = 4.459365e+00i"),
    ("gm_us_unit = 4.459365e+00", "gm_us_unit = nan"),
    ("out_ua_minus = -6.43225e-01", "out_ua_minus = -6.43225e-01,-1.0e+00"),
    ("input_v = 1.055331e+00", "input_v = "),
    ("out_ua_plus_real = 6.374501e-01", "out_ua_plus_real = 6.374501e-01i"),
    ("sampled_v_minus_real=  9.093922e-01", "sampled_v_minus_real=  nan"),
])
def test_garbled_figure_text_fails(line, garbled):
    print(f"reading a log where '{line}' reads '{garbled}'")
    text = figures_text().replace(line, garbled)
    with pytest.raises(SimulationError, match="unreadable figure line"):
        parse_figures(text, expected_figures())


@pytest.mark.parametrize("line, changed, message", [
    ("gm_us_unit = 4.459365e+00", "gm_us_unit = 1e999", "not a finite number"),
    ("sweep_points = 5.000000e+00", "sweep_points = 4.000000e+00", "4 points"),
    ("out_ua_plus = 6.432230e-01", "", "printed no out_ua_plus"),
    ("out_ua_minus = -6.43225e-01", "out_ua_minus = 6.43225e-01", "the minus chain with ideal"),
    ("out_ua_minus_real = -6.53465e-01", "", "printed no out_ua_minus_real"),
    ("bus_v_plus_real     =  9.144277e-01", "", "printed no bus_v_plus_real"),
    ("out_ua_plus_real = 6.374501e-01", "out_ua_plus_real = -6.374501e-01", "the plus chain with sitap_gsw"),
    ("out_ua_minus_real = -6.53465e-01", "out_ua_minus_real = 1e999", "not a finite number"),
])
def test_unusable_printed_figure_fails(line, changed, message):
    print(f"reading a log where '{line}' reads '{changed}'")
    text = figures_text().replace(line, changed)
    with pytest.raises(PredictError, match=message):
        simulated_figures(parse_figures(text, expected_figures()), UNITS, INPUT_UA)


def test_phases_keep_their_order():
    times, waves, reads = phases(3.84, 3.3)
    print(f"checking the phases at 3.84 MHz, intervals of {times['interval_ns']} ns")
    assert 100 <= times["interval_ns"] <= 130
    assert times["end_1"] < times["start_2"] < times["end_2"] < times["start_3"] < times["end_3"]
    assert waves["gate_a"] == "pwl(0 3.3 123.2n 3.3 124.2n 0)"
    assert waves["keep_input"] == "pwl(0 0 124.2n 0 125.2n 3.3)"
    assert waves["to_in_a"] == "pwl(0 3.3 126.2n 3.3 127.2n 0)"
    for cell in ("a", "b"):
        gate, switch, dummy = (waves[f"{name}_{cell}"][4:-1].split() for name in ("gate", "switch", "dummy"))
        assert switch[:4] == gate[:4] and switch[-2:] == gate[-2:]
        assert dummy[:4] == ["0", "0", gate[2], "0"] and dummy[-2:] == [gate[-2], "3.3"]
        assert len(switch) == len(dummy) == 4 + 2 * predict.TIMING["edge_points"]
    assert reads["stop"] == f"{times['end_3']:g}n"


def test_too_fast_clock_fails():
    print("laying out the phases at 20 MHz")
    with pytest.raises(PredictError, match="too short"):
        phases(20.0, 3.3)


def test_deck_holds_ideal_and_real_chains(tmp_path):
    sizing_path = build_copy(tmp_path)
    spec, sizing = load_spec(SPEC), load_sizing(sizing_path)
    print("rendering the prediction deck at the nominal corner")
    deck = build_deck(spec, sizing, sizing_path, tmp_path / "netlist" / "sitap_group.spice", nominal_corner(spec))
    lines = deck.splitlines()
    switches = [line.split() for line in lines if line.endswith(" sitap_gsw")]
    print(f"  {len(switches)} sitap_gsw instances")
    assert f'.include "{(tmp_path / "netlist" / "sitap_gsw.spice").resolve().as_posix()}"' in lines
    assert sorted(words[0] for words in switches) == sorted(f"xg{side}_{cell}_{sign}_real" for side in "np"
                                                            for cell in "ab" for sign in ("plus", "minus"))
    for words in switches:
        cell = words[0].split("_")[1]
        assert words[3:6] == [f"switch_{cell}", f"dummy_{cell}", "0"]
    assert f"fshare node 0 vcopy {1 / sizing['units']:.9g}" in lines
    for sign in ("plus", "minus"):
        assert f"sgn_a_{sign} gn_a_{sign} src_{sign} gate_a 0 bench_switch" in lines
        assert not any(line.startswith(f"sgn_a_{sign}_real ") for line in lines)


# Command


def test_wrong_arguments_fail(capsys):
    print("running the command with two arguments")
    assert predict.main([str(SIZING), str(BUILD)]) == 2
    assert "usage: python -m dibtap.predict SPEC SIZING BUILD" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    print("running the command on a build without the group's netlist")
    sizing = build_copy(tmp_path / "copy", rough_predictions())
    assert predict.main([str(SPEC), str(sizing), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no netlist" in error[0]


def test_missing_switch_netlist_fails(tmp_path, capsys):
    sizing = build_copy(tmp_path, rough_predictions())
    (tmp_path / "netlist" / "sitap_gsw.spice").unlink()
    print("running the command on a build without the gate switch's netlist")
    assert predict.main([str(SPEC), str(sizing), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == [f"predict: no netlist {tmp_path / 'netlist' / 'sitap_gsw.spice'} (run make netlists)"]
    assert not (tmp_path / "predict").exists()


def test_sizing_without_a_prediction_fails(tmp_path, capsys):
    predictions = rough_predictions()
    del predictions["ss_hot"]
    sizing = build_copy(tmp_path, predictions)
    print("running the command on a sizing without a prediction at ss_hot")
    assert predict.main([str(SPEC), str(sizing), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == ["predict: the sizing has no prediction for ss_hot (corners.ss_hot.prediction, run make sizing)"]
    assert not (tmp_path / "predict").exists()


def test_ngspice_failure_fails(tmp_path, capsys):
    sizing = build_copy(tmp_path, rough_predictions())
    shutil.copy(CASES / "broken_group.spice", tmp_path / "netlist" / "sitap_group.spice")
    print("running the command on a group netlist whose model ngspice cannot find")
    assert predict.main([str(SPEC), str(sizing), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("predict: ") and "see " in error[0]
    assert not (tmp_path / "predict" / "table.md").exists()


def test_command_writes_the_table_at_every_corner(tmp_path, capsys):
    predictions = rough_predictions()
    predictions["tt"]["gm_us"] = 1000.0
    sizing = build_copy(tmp_path, predictions)
    print("running the command at the seven corners with rough predictions and 1000 uS at tt")
    assert predict.main([str(SPEC), str(sizing), str(tmp_path)]) == 0
    print(capsys.readouterr().out)
    lines = (tmp_path / "predict" / "table.md").read_text().splitlines()
    assert lines[0].startswith("# ") and "is generated by `python -m dibtap.predict " in lines[2]
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Corner")]
    assert len(rows) == 7 * len(FIGURES)
    assert all(line.rstrip(" |").split()[-1] in ("pass", "miss") for line in rows)
    report = json.loads((tmp_path / "predict" / "table.json").read_text())
    assert len(report["rows"]) == len(rows)
    assert {row["corner"] for row in report["rows"]} == set(rough_predictions())
    tt_gm = [row for row in report["rows"] if row["corner"] == "tt" and row["figure"] == "gm_us"]
    assert tt_gm[0]["verdict"] == "miss"


# The built group at the nominal corner


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("predict")
    sizing_path = build_copy(folder)
    spec = load_spec(SPEC)
    sizing = load_sizing(sizing_path)
    corner = nominal_corner(spec)
    print(f"running the prediction bench on the built sitap_group at {corner.describe()}")
    result = run_corner(spec, sizing, sizing_path, folder / "netlist" / "sitap_group.spice", corner, folder / "predict")
    return spec, sizing, result


def test_nominal_bench_gives_usable_figures(nominal_run):
    spec, sizing, result = nominal_run
    simulated, unit = result["simulated"], result["unit"]
    for name, value in unit.items():
        print(f"  {name} = {value:.6g}")
    print(f"  G_m {simulated['gm_us']:.2f} uS, J_AB {simulated['quiescent_ua']:.3f} uA,"
          f" conductance part {simulated['conductance_error_pct']:.4f} %,"
          f" injection part {simulated['injection_error_pct']:.4f} %")
    j_ab = sizing["bias"]["j_ab_ua"]
    assert simulated["quiescent_ua"] == pytest.approx(j_ab, rel=0.05)
    assert -2.0 < simulated["conductance_error_pct"] < 0.0
    assert -2.0 < simulated["injection_error_pct"] < 2.0
    for sign in ("plus", "minus"):
        assert unit[f"sampled_v_{sign}_real"] == pytest.approx(unit[f"sampled_v_{sign}"], abs=0.002)
    assert result["input_ua"] == pytest.approx(unit_input_ua(sizing["bias"]["unit_current_ua"],
                                                             spec["signal"]["modulation_index"]))


def test_nominal_gm_agrees_with_the_device_table(nominal_run):
    """Second calculation: gm per um of the table at the gate voltage of the unit current, times width and units."""
    _, sizing, result = nominal_run
    table = json.loads(built(BUILD / "devices" / "tt.json").read_text())
    units = sizing["units"]
    unit_current = sizing["bias"]["unit_current_ua"]
    hand = 0.0
    for role in ("memory_n", "memory_p"):
        curve = table["curves"][role]
        width = sizing["devices"][role]["w_um"]
        vgs = gate_voltage(curve, unit_current / width, role)
        gm = transconductance_per_um(curve, vgs, role) * width * units
        print(f"  {role}: |Vgs| {vgs:.4f} V, gm {gm:.2f} uS over {units} units")
        hand += gm
    simulated = result["simulated"]["gm_us"]
    print(f"  G_m simulated {simulated:.2f} uS, hand value {hand:.2f} uS, ratio {simulated / hand:.3f}")
    assert math.isfinite(hand) and simulated == pytest.approx(hand, rel=HAND_TOLERANCE)


def reason_rows(verdicts):
    return [{"corner": "tt", "figure": key, "label": label, "unit": unit, "predicted": 1.0, "simulated": 1.0,
             "ratio": 1.0 if verdict == "pass" else 2.0, "verdict": verdict}
            for (key, label, unit), verdict in zip(predict.FIGURES, verdicts)]


def test_table_gives_the_reason_of_each_missed_figure():
    print("writing a table whose G_m and injection rows miss")
    text = predict.markdown(reason_rows(["miss", "pass", "pass", "miss"]), "command")
    reasons = [line for line in text.splitlines() if line.startswith("- ")]
    print("\n".join(reasons))
    assert reasons == [f"- G_m: {predict.UNKNOWN_REASON}.",
                       f"- injection part of the two-transfer error: {predict.MISS_REASONS['injection_error_pct']}."]


def test_table_without_a_miss_gives_no_reasons():
    print("writing a table in which every row passes")
    assert "Reasons for the misses" not in predict.markdown(reason_rows(["pass"] * 4), "command")
