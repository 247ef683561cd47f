"""Bandgap sizing checks"""

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from minshunt.blocks.bandgap import benches, circuit
from minshunt.blocks.bandgap.sizing import Conditions, Sizer
from minshunt.blocks.limiter.sizing import Choices
from minshunt.errors import MinshuntError
from minshunt.spec import Spec
from minshunt.tables.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/bandgap.limits.toml"
DESIGN = ROOT / "designs/bandgap"
TABLES = ROOT / "build/tables"

# Sweep of the tempco bench and the error it allows, C and V
SWEEP = np.arange(-25.0, 125.0 + 1e-9, 5.0)
ERROR = 0.1e-3


def _parabola(curvature):
    """VREF with its peak at 40 C and the given second derivative, V/C^2."""
    return 1.24 - curvature / 2 * (SWEEP - 40.0) ** 2


# Temperature step
@pytest.mark.parametrize("factor, expected", [(0.999, 25.0), (1.001, 15.0)])
def test_temperature_step_at_the_error(factor, expected):
    # Set the curvature at which a 25 C step misses the peak by the error
    curvature = 8 * ERROR / 25.0**2 * factor
    vref = _parabola(curvature)
    step, error = benches.temperature_step(SWEEP, vref, -25.0, 125.0, ERROR)
    print(f"25 C step error at {factor:g} of the limit: step {step:g} C, sampling error {error * 1e3:.4g} mV")
    assert step == expected
    assert error == pytest.approx(curvature * expected**2 / 8, rel=1e-6)
    assert error <= ERROR

    # Reverse the sweep, which must give the same step
    reversed_step, _ = benches.temperature_step(SWEEP[::-1], vref[::-1], -25.0, 125.0, ERROR)
    print(f"reversed sweep: step {reversed_step:g} C")
    assert reversed_step == expected


@pytest.mark.parametrize("case, sweep, vref", [
    ("two points", SWEEP[:2], _parabola(1e-6)[:2]),
    ("unequal lengths", SWEEP, _parabola(1e-6)[:-1]),
    ("uneven steps", np.concatenate((SWEEP[:3], SWEEP[4:])), np.concatenate((_parabola(1e-6)[:3], _parabola(1e-6)[4:]))),
], ids=["two points", "unequal lengths", "uneven steps"])
def test_temperature_step_needs_matching_points(case, sweep, vref):
    with pytest.raises(MinshuntError) as error:
        benches.temperature_step(sweep, vref, -25.0, 125.0, ERROR)
    print(f"{case}: {error.value}")


def test_temperature_step_past_the_finest():
    # Bend VREF just past what a 5 C step can follow
    vref = _parabola(8 * ERROR / 5.0**2 * 1.01)
    with pytest.raises(MinshuntError, match="no temperature step of 5 C or more keeps the sweep's error under 0.1 mV") as error:
        benches.temperature_step(SWEEP, vref, -25.0, 125.0, ERROR)
    print(f"curvature past a 5 C step: {error.value}")


# Size checks of the netlist
@pytest.fixture(scope="module")
def committed():
    return json.loads((DESIGN / "sizing.json").read_text())["devices"]


def test_committed_sizes_pass(committed):
    print(f"checking a copy of the devices of {DESIGN / 'sizing.json'}")
    circuit.check_sizes(copy.deepcopy(committed), "sizing copy")


def _no_tail(sizes):
    del sizes["tail"]


def _kick_at_chain(sizes):
    sizes["tail"]["kick_segments"] = sizes["tail"]["segments"]


def _tap_past_r2a(sizes):
    sizes["ready"]["tap"] = sizes["resistor"]["R2"]["segments"]


def _unknown_transistor(sizes):
    sizes["mos"]["MX1"] = dict(sizes["mos"]["MP6"])


def _pfet_for_nfet(sizes):
    sizes["mos"]["MN3"]["kind"] = "pfet"


def _wide_finger(sizes):
    sizes["mos"]["MP1"]["w"] = 101.0 * sizes["mos"]["MP1"]["nf"]


def _narrow_finger(sizes):
    sizes["mos"]["MN5"]["w"] = 0.4 * sizes["mos"]["MN5"]["nf"]


# Edits of the sizes, and the message that names their place
EDITS = [
    (_no_tail, "sizing copy: section [tail] is missing"),
    (_kick_at_chain, "sizing copy [tail]: the kick tap must leave fewer segments than the chain has"),
    (_tap_past_r2a, "sizing copy [ready]: the tap must lie inside R2A's"),
    (_unknown_transistor, "sizing copy: unknown transistors MX1"),
    (_pfet_for_nfet, "sizing copy [mos.MN3]: kind must be 'nfet', not 'pfet'"),
    (_wide_finger, "sizing copy [mos.MP1]: finger width 101 um is outside the kit's 0.42 to 100 um"),
    (_narrow_finger, "sizing copy [mos.MN5]: finger width 0.4 um is outside the kit's 0.42 to 100 um"),
]


@pytest.mark.parametrize("edit, message", EDITS, ids=[edit.__name__.strip("_") for edit, _ in EDITS])
def test_a_bad_size_names_its_place(committed, edit, message):
    sizes = copy.deepcopy(committed)
    edit(sizes)
    with pytest.raises(MinshuntError) as error:
        circuit.check_sizes(sizes, "sizing copy")
    print(f"{edit.__name__.strip('_')}: {error.value}")
    assert message in str(error.value)


# Start-up and READY devices of the choices
@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


def _sizer(tmp_path, tables, edit=None):
    """A sizer on a copy of the choices, edited when asked. It runs nothing until asked."""
    text = (DESIGN / "choices.toml").read_text()
    choices = tmp_path / "choices.toml"
    if edit:
        assert edit[0] in text, edit[0]
        text = text.replace(edit[0], edit[1], 1)
    choices.write_text(text)
    return Sizer(Spec(LIMITS), Conditions(DESIGN / "conditions.toml"), Choices(choices), tables, tmp_path / "size")


def test_committed_fixed_devices(tmp_path, tables):
    named = _sizer(tmp_path, tables).read_fixed()
    print(f"{len(named)} start-up and READY devices, MRD {named['MRD']}")
    assert sorted(named) == sorted(name for name in circuit.MOS_NETS if name.startswith(("MS", "MR")))
    assert (named["MRD"].finger_width, named["MRD"].length, named["MRD"].fingers) == (5.0, 8.0, 2)


@pytest.mark.parametrize("case, edit, message", [
    ("two numbers", ("MSK = [2.0, 2.0, 1]", "MSK = [2.0, 2.0]"),
     "[startup] MSK: give width, length and a whole number of fingers, not [2.0, 2.0]"),
    ("finger width", ("MRD = [10.0, 8.0, 2]", "MRD = [10.0, 8.0, 3]"), "[ready] MRD: finger width 3.33333 um is not a table width"),
    ("length", ("MRH = [1.0, 8.0, 1]", "MRH = [1.0, 7.0, 1]"), "[ready] MRH: length 7 um is not a table length"),
    ("fractional fingers", ("MRD = [10.0, 8.0, 2]", "MRD = [10.0, 8.0, 2.5]"),
     "[ready] MRD: give width, length and a whole number of fingers, not [10.0, 8.0, 2.5]"),
    ("unknown transistor", ("MRL = [1.0, 8.0, 1]", "MRL = [1.0, 8.0, 1]\nMRX = [1.0, 8.0, 1]"), "no transistor takes the sizes MRX"),
], ids=["two numbers", "finger width", "length", "fractional fingers", "unknown transistor"])
def test_a_bad_fixed_device_fails(tmp_path, tables, case, edit, message):
    sizer = _sizer(tmp_path, tables, edit)
    with pytest.raises(MinshuntError) as error:
        sizer.read_fixed()
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(str(tmp_path / "choices.toml"))
    assert message in str(error.value)
