"""Limiter sizing"""

import json
import re
import shutil
from pathlib import Path

import pytest

from minshunt import cli
from minshunt.blocks.limiter.sizing import Choices, Conditions, Sizer, size_limiter
from minshunt.blocks.limiter.tempco import segment_resistance
from minshunt.errors import MinshuntError
from minshunt.kit import cards
from minshunt.spec import Spec
from minshunt.tables.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/limiter.limits.toml"
DESIGN = ROOT / "designs/limiter"
TABLES = ROOT / "build/tables"


@pytest.fixture(scope="module")
def sized():
    print(f"sizing the limiter from {TABLES}")
    sizer = Sizer(Spec(LIMITS), Conditions(DESIGN / "conditions.toml"), Choices(DESIGN / "choices.toml"), Tables(TABLES)).run()
    return sizer, *sizer.predictions()


def _flat(value, prefix=""):
    if isinstance(value, dict):
        return {key: item for name, inner in value.items() for key, item in _flat(inner, f"{prefix}{name}.").items()}
    if isinstance(value, list):
        return {key: item for index, inner in enumerate(value) for key, item in _flat(inner, f"{prefix}{index}.").items()}
    return {prefix.rstrip("."): value}


def test_committed_sizing_is_what_the_tool_writes(monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh = size_limiter(Path("signoff/limiter.limits.toml"), Path("designs/limiter/conditions.toml"),
                         Path("designs/limiter/choices.toml"), Tables("build/tables"))
    committed = json.loads((DESIGN / "sizing.json").read_text())
    assert fresh["devices"] == committed["devices"]
    fresh, committed = _flat(fresh), _flat(committed)
    assert sorted(fresh) == sorted(committed)
    differ = [key for key in fresh if fresh[key] != (pytest.approx(committed[key], rel=1e-4, abs=1e-15)
                                                    if isinstance(committed[key], float) else committed[key])]
    print(f"{len(fresh)} entries, {len(differ)} differ: {differ[:5]}")
    assert differ == []


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_divider_is_sized_at_the_lowest_resistance(sized, order):
    sizer = sized[0]
    corners = [sizer.corners[index] for index in (0, 2)]
    sizer_corners, sizer.corners = sizer.corners, [corners[index] for index in order]
    try:
        corner, temperature = sizer._lowest_resistance(0.69, 50.0)
    finally:
        sizer.corners = sizer_corners
    print(f"lowest resistance at {corner.name} {temperature:g} C")
    assert (corner.res, temperature) == ("low", 125.0)


def test_sizes_meet_the_plan(sized):
    sizer, loop, quiescent = sized
    print(f"divider {sizer.divider}, bias {sizer.bias_resistor}, shunt {sizer.shunt}, caps {sizer.caps}")
    assert sizer.divider["width"] == 0.69
    assert 3 * sizer.sigma <= 0.016
    assert sizer.least_alpha[0] < sizer.choices.get("loop", "alpha") < sizer.choices.get("loop", "alpha_max")

    # the divider draws its chosen current at its lowest resistance with the card, and less elsewhere
    currents = [sizer.divider_current(corner, temperature, 2.0, card=True) for corner in sizer.corners for temperature in sizer.temperatures]
    assert max(currents) <= 0.5e-6 and max(currents) > 0.45e-6


# Limits just past what the sizing reached: one figure of one record moved past its limit
PAST = [
    ("loop", "clamp_5v5", "clamp_high", +1, "predicted clamp_5v5"),
    ("loop", "clamp_3v0", "clamp_low", -1, "predicted clamp_3v0"),
    ("loop", "rise", "rise_max", +1, "predicted rise"),
    ("loop", "overshoot", "overshoot_max", +1, "predicted overshoot"),
    ("loop", "margin_deg_3v0", "margin_min", -1, "predicted margin_deg_3v0"),
    ("loop", "margin_deg_5v5_card", "margin_min", -1, "predicted margin_deg_5v5_card"),
    ("quiescent", "iq", "iq_max", +1, "quiescent current"),
    ("quiescent", "iq_card", "iq_max", +1, "quiescent current"),
]


@pytest.mark.parametrize("kind, figure, limit, sense, message", PAST)
def test_a_figure_just_past_its_limit_fails(sized, kind, figure, limit, sense, message):
    sizer, loop, quiescent = sized
    records = {"loop": [dict(record) for record in loop], "quiescent": [dict(record) for record in quiescent]}
    bound = getattr(sizer, limit)

    # at the limit it passes, just past it fails and says by how much
    records[kind][3][figure] = bound
    sizer.check(records["loop"], records["quiescent"])
    records[kind][3][figure] = bound + sense * max(abs(bound) * 1e-3, 1e-9)
    with pytest.raises(MinshuntError, match=rf"{re.escape(message)}.* past the limit .* by"):
        sizer.check(records["loop"], records["quiescent"])


def test_an_area_just_past_its_limit_fails(sized):
    sizer, loop, quiescent = sized
    area = sizer.area_estimate()["total"]
    saved = sizer.area_max
    try:
        sizer.area_max = area
        sizer.check(loop, quiescent)
        sizer.area_max = area * 0.999
        with pytest.raises(MinshuntError, match="area estimate .* past the limit"):
            sizer.check(loop, quiescent)
    finally:
        sizer.area_max = saved


def _size_cli(tmp_path, monkeypatch, limits):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "sizing.json"
    status = cli.main(["size", "limiter", "--limits", str(limits), "--out", str(out)])
    return status, out


@pytest.mark.parametrize("case, edit, message", [
    ("missing row", lambda text: re.sub(r'\[\[spec\]\]\nname = "rise"\n(.+\n)+?\n', "", text, count=1), "the row 'rise' is missing"),
    ("garbled", lambda text: text.replace("[[corner]]", "[[corner]", 1), "can't be read"),
    ("no corners", lambda text: text.replace("[[corner]]", "[[other]]"), "no [[corner]] tables"),
    ("no reference", lambda text: text.replace("vref = 1.2, ", ""), "'vref' is missing"),
])
def test_a_bad_specification_writes_nothing(tmp_path, monkeypatch, capsys, case, edit, message):
    text = LIMITS.read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(edit(text))
    assert limits.read_text() != text
    status, out = _size_cli(tmp_path, monkeypatch, limits)
    error = capsys.readouterr().err
    print(f"{case}: {error.strip()}")
    assert status == 2 and message in error and not out.exists()


def test_a_limit_no_size_meets_names_it(tmp_path, monkeypatch, capsys):
    # a quiescent limit of 0.5 uA is under the divider's own current
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("max = 3e-6", "max = 0.5e-6"))
    status, out = _size_cli(tmp_path, monkeypatch, limits)
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 2 and "quiescent current" in error and "past the limit of 0.5 uA by" in error and not out.exists()


def test_a_missing_choice_fails(tmp_path):
    choices = tmp_path / "choices.toml"
    choices.write_text((DESIGN / "choices.toml").read_text().replace("zero_ratio = 1.5\n", ""))
    sizer = Sizer(Spec(LIMITS), Conditions(DESIGN / "conditions.toml"), Choices(choices), Tables(TABLES))
    with pytest.raises(MinshuntError, match="'zero_ratio' is missing"):
        sizer.run()


# Conditions that the bench decks must share with conditions.toml
def _bench(name):
    return (ROOT / "benches/limiter" / f"{name}.spice").read_text()


def test_benches_use_the_conditions():
    conditions = Conditions(DESIGN / "conditions.toml")
    for name in ("dc", "stb", "step"):
        assert float(re.search(r"\bvlow=(\S+)", _bench(name))[1]) == conditions.source_low, name
    assert float(re.search(r"^vhold vrec 0 (\S+)$", _bench("iq"), re.M)[1]) == conditions.hold
    assert float(re.search(r"tbit=\{1/(\S+)\}", _bench("ask"))[1]) == conditions.bit_rate
    for name in ("step", "ask"):
        assert re.search(r"\btrun=(\S+)", _bench(name))[1] == f"{conditions.run * 1e6:g}u", name
        assert re.search(r"\btwindow=(\S+)", _bench(name))[1] == f"{conditions.window * 1e6:g}u", name


def test_garbled_conditions_fail(tmp_path):
    conditions = tmp_path / "conditions.toml"
    conditions.write_text((DESIGN / "conditions.toml").read_text().replace("hold = 2.0", "hold = two"))
    with pytest.raises(MinshuntError, match="can't be read"):
        Conditions(conditions)
    conditions.write_text((DESIGN / "conditions.toml").read_text().replace("hold = 2.0", "hold = -2.0"))
    with pytest.raises(MinshuntError, match="'hold' must be a positive number"):
        Conditions(conditions)


# The resistor card against ngspice, and the kit's coefficients read by hand
@pytest.mark.parametrize("temperature", [27, 125])
def test_segment_resistance_against_ngspice(tmp_path, temperature):
    simulated = segment_resistance("0p69", "50", Spec(LIMITS).corner("tt"), temperature, tmp_path)
    resistor = cards.xhigh_po()
    plain = resistor.segment(0.69, 50.0, "nom", None)
    card = resistor.segment(0.69, 50.0, "nom", temperature)
    print(f"{temperature} C: ngspice {simulated:.6g} ohm, without the card's coefficients {plain:.6g}, with them {card:.6g}")

    # ngspice drops the body's coefficients, so it follows the plain figure at every temperature
    assert simulated == pytest.approx(plain, rel=0.003)
    if temperature == 125:
        assert card / plain < 0.8


def test_kit_coefficients_read_by_hand():
    resistor = cards.xhigh_po()
    assert resistor.sheet == {"low": 1700.0, "nom": 2000.0, "high": 2300.0}
    assert resistor.tc("nom") == pytest.approx((-2.47e-3, 2.7e-6))
    assert resistor.mismatch == pytest.approx(0.0464)
    assert cards.vth_mismatch("sky130_fd_pr__nfet_g5v0d10v5") == pytest.approx(8.2e-3)
    assert cards.vth_mismatch("sky130_fd_pr__pfet_g5v0d10v5") == pytest.approx(12e-3)
    assert cards.mim().capacitance(30, 30, "nom") == pytest.approx(2e-15 * 30.15**2)
    with pytest.raises(MinshuntError, match="no threshold mismatch"):
        cards.vth_mismatch("nokit_nfet")


def test_a_garbled_kit_card_fails(tmp_path, monkeypatch):
    kit = tmp_path / "sky130A"
    source = cards.kit_file(f"{cards.CONTINUOUS}/models_resistors.spice").parent
    shutil.copytree(source, kit / cards.CONTINUOUS)
    models = kit / cards.CONTINUOUS / "models_resistors.spice"
    models.write_text(models.read_text().replace("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {garbled}"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cards.xhigh_po.cache_clear()
    try:
        with pytest.raises(MinshuntError, match="body temperature coefficients"):
            cards.xhigh_po()
    finally:
        cards.xhigh_po.cache_clear()
