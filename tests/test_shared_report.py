"""Predictions against simulation, shared by the blocks"""

from pathlib import Path

import klayout.db as db
import pytest

from minshunt.errors import MinshuntError
from minshunt.report import Case, Run, first, greatest, layout_area, least, record_at, signoff_figure, signoff_section, simulate_cases, spread, where, worst, write_predictions
from minshunt.signoff_report import Place, Value

HEADER = "row,where,value,unit,netlist\n"


def case(figure, predicted, simulated, window=None, run=None, read=None):
    return Case(f"{figure}:test", figure, "here", predicted, run, read, "V", simulated=simulated, window=window)


# The window rule, just inside and just past each side, for the limiter's clamp and the bandgap's VREF
@pytest.mark.parametrize("window, predicted, simulated, within, agreement", [
    (0.020, 2.40, 2.419, True, "+19.0 mV"), (0.020, 2.40, 2.421, False, "+21.0 mV"),
    (0.020, 2.40, 2.381, True, "-19.0 mV"), (0.020, 2.40, 2.379, False, "-21.0 mV"),
    (0.010, 1.20, 1.209, True, "+9.0 mV"), (0.010, 1.20, 1.211, False, "+11.0 mV"),
    (0.010, 1.20, 1.191, True, "-9.0 mV"), (0.010, 1.20, 1.189, False, "-11.0 mV"),
])
def test_window_rule(window, predicted, simulated, within, agreement):
    found = case("vref", predicted, simulated, window)
    print(f"{simulated:g} V against {predicted:g} V in a {window * 1e3:g} mV window: {found.agreement}")
    assert (found.within, found.agreement) == (within, agreement)


# The ratio rule, just inside and just past its bounds, and where it can't divide
@pytest.mark.parametrize("predicted, simulated, within, agreement", [
    (1.0, 1.49, True, "1.490"), (1.0, 1.51, False, "1.510"), (1.0, 0.67, True, "0.670"), (1.0, 0.66, False, "0.660"),
    (1.0, -1.0, False, "one is zero or negative"), (0.0, 0.0, True, "both zero"), (0.0, 1e-6, False, "one is zero or negative"),
])
def test_ratio_rule(predicted, simulated, within, agreement):
    found = case("rise", predicted, simulated)
    print(f"{simulated:g} against {predicted:g}: {found.agreement}")
    assert (found.within, found.agreement) == (within, agreement)


def test_the_window_comes_from_the_case_not_the_name():
    assert case("clamp_5v5", 2.40, 2.50).within
    assert not case("rise", 2.40, 2.50, window=0.020).within


def test_run_names_its_conditions():
    assert Run("dc", "ss", -25.0, 1e4).key == "dc_ss_rs_10k_temp_-25"
    assert Run("iq", "ff", 125.0).key == "iq_ff_temp_125"
    assert Run("dc", "tt", 27.0, 1e3, samples=40).key == "dc_tt_rs_1k_temp_27_mc40"


# Worst picks, with unequal values in both orders
@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_least_and_greatest_in_both_orders(order):
    items = [{"name": f"v{value:g}", "value": value} for value in order]
    assert least(items, lambda item: item["value"])["name"] == "v1"
    assert greatest(items, lambda item: item["value"])["name"] == "v2"
    assert worst(items, "value", "least")["name"] == "v1"
    assert worst(items, "value", "greatest")["name"] == "v2"


def test_worst_of_nothing_fails():
    for pick in (least, greatest):
        with pytest.raises(MinshuntError, match="among no items"):
            pick([], lambda item: item)
    with pytest.raises(MinshuntError, match="not 'middle'"):
        worst([{"value": 1.0}], "value", "middle")


def test_records_of_sizing():
    records = [{"corner": "tt", "temp": 27.0, "rs": 1e3}, {"corner": "tt", "temp": 27.0, "rs": 1e4}, {"corner": "ff", "temp": -25.0}]
    assert [where(record) for record in records] == ["tt 27 C 1kohm", "tt 27 C 10kohm", "ff -25 C"]
    assert record_at(records, "tt", 27.0, rs=1e4) is records[1]
    assert record_at(records, "tt", 27.0) is records[0]
    with pytest.raises(MinshuntError, match="sizing.json predicts nothing at ss 125 C"):
        record_at(records, "ss", 125.0)


@pytest.mark.parametrize("pair", [[2.38, 2.42], [2.42, 2.38]])
def test_mismatch_spread_in_both_orders(pair):
    assert spread("clamp_mc")({"clamp_mc": pair}) == pytest.approx(0.02)


def test_a_mismatch_run_without_its_pair_fails():
    with pytest.raises(MinshuntError, match="no pair of clamp_5v5_mc"):
        spread("clamp_5v5_mc")({"clamp_5v5_mc": [2.39]})
    with pytest.raises(MinshuntError, match="no pair of clamp_5v5_mc"):
        spread("clamp_5v5_mc")({})


class Signed:
    """The two lookups of a sign-off report that signoff_figure makes."""

    def __init__(self, values):
        self.values = values

    def at(self, row, place):
        return self.values[row, place]

    def row_values(self, row):
        return [Value(row, "", value, "um2") for value in self.values[row, None]]


# Sign-off figures: the printed value asked for, the half span of a mismatch pair in both orders, the area
@pytest.mark.parametrize("pair", [[2.38, 2.42], [2.42, 2.38]])
def test_signoff_figure(pair):
    place = Place("ss", 85.0, "1k")
    signed = Signed({("clamp", place): [2.41], ("margin", place): [70.0, 80.0], ("clamp_mc", place): pair, ("area", None): [900.0]})
    rows = {"clamp": ("clamp", 0), "margin_5v5": ("margin", 1), "three_sigma": ("clamp_mc", None), "area": ("area", 0)}
    run = Run("dc", "ss", 85.0, 1e3)
    assert signoff_figure(case("clamp", 2.4, 2.4, 0.020, run), signed, rows) == 2.41
    assert signoff_figure(case("margin_5v5", 75.0, 75.0, run=run), signed, rows) == 80.0
    assert signoff_figure(case("three_sigma", 0.02, 0.02, run=run), signed, rows) == pytest.approx(0.02)
    assert signoff_figure(case("area", 800.0, 900.0), signed, rows) == 900.0
    assert signoff_figure(case("crossover", 1e5, 1e5, run=run), signed, rows) is None


def test_a_mismatch_sign_off_figure_without_its_pair_fails():
    place = Place("tt", 27.0, "1k")
    signed = Signed({("clamp_mc", place): [2.38]})
    with pytest.raises(MinshuntError, match="not a pair"):
        signoff_figure(case("three_sigma", 0.02, 0.02, run=Run("dc", "tt", 27.0, 1e3)), signed, {"three_sigma": ("clamp_mc", None)})


def test_a_report_is_its_intro_table_and_sections(tmp_path):
    place = Place("tt", 27.0, None)
    found = [case("vref", 1.20, 1.205, 0.010, Run("dc", "tt", 27.0)), case("iq", 1e-6, 2e-6, run=Run("iq", "tt", 27.0))]
    signed = Signed({("vref", place): [1.206]})
    out = write_predictions(tmp_path / "predicted.md", ["# Title", "", "Words."], found,
                            [["## Extra", "", "More words."], signoff_section(found, signed, {"vref": ("vref", 0)}, ["A note."])])
    print(out.read_text())
    assert out.read_text().splitlines() == [
        "# Title", "", "Words.", "",
        "| case | where | predicted | simulated | simulated / predicted | within |", "|---|---|---|---|---|---|",
        "| vref:test | here | 1.2 V | 1.205 V | +5.0 mV | yes |",
        "| iq:test | here | 1e-06 V | 2e-06 V | 2.000 | no |", "",
        "## Extra", "", "More words.", "",
        "## Predictions against the sign-off figures", "", "A note.", "",
        "| case | where | predicted | schematic | sign-off | sign-off / predicted |", "|---|---|---|---|---|---|",
        "| vref:test | here | 1.2 V | 1.205 V | 1.206 V | +6.0 mV |",
        "| iq:test | here | 1e-06 V | 2e-06 V | not a sign-off figure | |",
    ]


def fake_sim(files, calls):
    """A signoff sim that leaves files, {path under its output folder: text}, and records how it was called."""
    def sim(config, bench, corner, out, at=(), samples=0, schematic=False, jobs=1):
        calls.append((bench, corner, tuple(at), samples, schematic, jobs))
        for name, text in files.items():
            (Path(out) / name).parent.mkdir(parents=True, exist_ok=True)
            (Path(out) / name).write_text(text)
        return [], Path(out)
    return sim


def test_cases_are_read_from_their_runs(tmp_path, monkeypatch):
    calls = []
    log = "vclamp = 2.4012\nfcross = 4.9e5\nfcross = 9.6e5\n"
    table = HEADER + "clamp_mc,tt,2.38,V,schematic\nclamp_mc,tt,2.42,V,schematic\n"
    monkeypatch.setattr("minshunt.report.signoff_sim", fake_sim({"spec/dc/1/run.log": log, "spec/values.csv": table}, calls))
    found = [
        case("clamp", 2.40, None, 0.020, Run("dc", "tt", 27.0, 1e3), first("vclamp")),
        case("crossover", 9.0e5, None, None, Run("dc", "tt", 27.0, 1e3), first("fcross", 1)),
        case("three_sigma", 0.015, None, None, Run("dc", "tt", 27.0, 1e3, samples=40), spread("clamp_mc")),
    ]
    simulate_cases(found, tmp_path / "runs", "signoff/block.toml", jobs=3)
    print(f"calls: {calls}")
    assert [one.simulated for one in found] == [2.4012, 9.6e5, pytest.approx(0.02)]
    assert calls == [("dc", "tt", (("temp", "27"), ("rs", "1k")), 0, True, 1), ("dc", "tt", (("temp", "27"), ("rs", "1k")), 40, True, 3)]


# Missing or garbled simulation output, and the error that it gives
@pytest.mark.parametrize("samples, files, message", [
    (0, {}, "signoff sim left 0 run logs of dc"),
    (0, {"spec/dc/1/run.log": "vclamp = 2.4x\n"}, "clamp:test can't be read from the run dc_tt_temp_27: figure vclamp has no number"),
    (0, {"spec/dc/1/run.log": "ngspice stopped\n"}, "clamp:test can't be read from the run dc_tt_temp_27: no value printed for vclamp"),
    (40, {}, "signoff sim wrote no .*values.csv"),
    (40, {"spec/values.csv": "clamp_mc,tt\n"}, "has no header"),
    (40, {"spec/values.csv": HEADER + "clamp_mc,tt\n"}, "line 2 has 2 fields, not 5"),
    (40, {"spec/values.csv": HEADER + "clamp_mc,tt,2.4V,V,schematic\n"}, "line 2: '2.4V' is no number"),
    (40, {"spec/values.csv": HEADER + "clamp_mc,tt,2.38,V,schematic\n"}, "clamp:test can't be read .* no pair of clamp_mc"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, samples, files, message):
    monkeypatch.setattr("minshunt.report.signoff_sim", fake_sim(files, []))
    read = spread("clamp_mc") if samples else first("vclamp")
    found = [case("clamp", 2.40, None, 0.020, Run("dc", "tt", 27.0, samples=samples), read)]
    with pytest.raises(MinshuntError, match=message) as error:
        simulate_cases(found, tmp_path / "runs", "signoff/block.toml", jobs=2)
    print(f"{sorted(files)}: {error.value}")


def test_layout_area(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 30, 20))
    layout.write(str(tmp_path / "one.gds"))
    assert layout_area(tmp_path / "one.gds") == pytest.approx(600.0)

    # a second top cell
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(MinshuntError, match="has 2 top cells, not one"):
        layout_area(tmp_path / "two.gds")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(MinshuntError, match="is missing"):
        layout_area(tmp_path / "block.gds")
