"""Time-step ceiling of the transient benches, and the study that chooses it"""

import os
import re
import shutil
from pathlib import Path

import pytest

from minshunt.blocks.limiter import ceiling, crossings, drawing
from minshunt.blocks.limiter.ceiling import Run, choose, places
from minshunt.blocks.limiter.sizing import Conditions
from minshunt.errors import MinshuntError
from minshunt.signoff_report import Place, Report
from minshunt.spec import Spec
from minshunt.spice import ceilings_of, with_ceiling

ROOT = Path(__file__).resolve().parents[1]
CONDITIONS = ROOT / "designs/limiter/conditions.toml"
SIZING = ROOT / "designs/limiter/sizing.json"
LIMITS = ROOT / "signoff/limiter.limits.toml"
FIXTURE = ROOT / "tests/fixtures/signoff_limiter"
HOT, COLD = Place("ff", 125.0, "1k"), Place("ff", -25.0, "10k")


def _conditions(tmp_path, line):
    text = CONDITIONS.read_text()
    assert re.search(r"^ceiling = \S+$", text, re.M)
    path = tmp_path / "conditions.toml"
    path.write_text(re.sub(r"^ceiling = \S+\n", line, text, flags=re.M))
    return path


# The ceiling as a condition

def test_benches_carry_the_committed_ceiling():
    wanted = Conditions(CONDITIONS).ceiling
    for deck, count in (("step", 2), ("ask", 1), ("datasheet/step", 2), ("datasheet/ask", 1)):
        found = ceilings_of((ROOT / "benches/limiter" / f"{deck}.spice").read_text())
        print(f"{deck}: {found} against {wanted:g} s")
        assert found == pytest.approx([wanted] * count, rel=1e-9), deck


def test_a_deck_written_with_another_ceiling_carries_it(tmp_path):
    os.chdir(ROOT)
    conditions = Conditions(_conditions(tmp_path, "ceiling = 125e-9\n"))
    drawing.draw(SIZING, conditions, tmp_path / "drawn")
    for deck, count in (("step.sch", 2), ("ask.sch", 1), ("datasheet/step.spice", 2), ("datasheet/ask.spice", 1)):
        found = ceilings_of((tmp_path / "drawn" / deck).read_text())
        print(f"{deck}: {found}")
        assert found == pytest.approx([125e-9] * count, rel=1e-9), deck


@pytest.mark.parametrize("line, message", [
    ("", "'ceiling' is missing"),
    ("ceiling = 0\n", "'ceiling' must be a positive number, not 0"),
    ("ceiling = -50e-9\n", "'ceiling' must be a positive number"),
    ("ceiling = \"50n\"\n", "'ceiling' must be a positive number"),
])
def test_a_missing_or_non_positive_ceiling_stops_the_build(tmp_path, line, message):
    with pytest.raises(MinshuntError, match=message):
        Conditions(_conditions(tmp_path, line))


def test_the_draw_command_stops_on_a_missing_ceiling(tmp_path, capsys):
    copy = tmp_path / "copy"
    for folder in ("designs", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "designs/limiter/conditions.toml").write_text(re.sub(r"^ceiling = \S+\n", "", CONDITIONS.read_text(), flags=re.M))
    os.chdir(copy)
    try:
        from minshunt.cli import main
        assert main(["draw", "limiter", "--no-png", "--build", str(tmp_path / "build")]) == 2
    finally:
        os.chdir(ROOT)
    error = capsys.readouterr().err
    print(error)
    assert "[transient]: 'ceiling' is missing" in error
    assert not (tmp_path / "build/draw/limiter/step.sch").exists()


# Setting the ceiling in a deck

def test_every_transient_line_gets_the_ceiling():
    deck = (ROOT / "benches/limiter/step.spice").read_text()
    changed = with_ceiling(deck, 500e-9)
    assert ceilings_of(changed) == pytest.approx([500e-9, 500e-9])
    committed = f"0 {Conditions(CONDITIONS).ceiling * 1e9:g}n\n"
    assert committed in deck
    assert changed.replace("0 500n\n", committed) == deck


def test_a_deck_without_a_ceiling_fails():
    with pytest.raises(MinshuntError, match="no 'tran TSTEP TSTOP TSTART TMAX' line"):
        with_ceiling("* no transient\n.control\ntran 10n 200u\n.endc\n", 250e-9)


# Choosing the ceiling

def _run(place, ceiling_value, overshoot, vfinal=2.4, bench="ask"):
    return Run(bench, place, ceiling_value, {"overshoot": [overshoot], "vfinal": [vfinal]}, 1.0)


def _runs(change_at_250, change_at_500):
    runs = []
    for place in (HOT, COLD):
        runs += [_run(place, 50e-9, 0.1), _run(place, 100e-9, 0.1001), _run(place, 250e-9, 0.1 + (change_at_250 if place == COLD else 0)),
                 _run(place, 500e-9, 0.1 + (change_at_500 if place == HOT else 0))]
    return runs


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_largest_ceiling_within_the_tolerance_is_chosen(order):
    runs = _runs(0.4999e-3, 0.2e-3)
    chosen, deviations = choose(runs if order == "forward" else runs[::-1])
    print(f"{order}: {chosen:g} s, deviations {sorted(value for value in deviations.values())}")
    assert chosen == pytest.approx(500e-9)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_a_change_just_past_the_tolerance_rules_its_ceiling_out(order):
    runs = _runs(0.2e-3, 0.5001e-3)
    chosen, deviations = choose(runs if order == "forward" else runs[::-1])
    print(f"{order}: {chosen:g} s; at 500 ns {deviations[('ask', HOT, 500e-9)] * 1e3:.4f} mV")
    assert chosen == pytest.approx(250e-9)
    assert deviations[("ask", HOT, 500e-9)] == pytest.approx(0.5001e-3)


@pytest.mark.parametrize("figure", ["overshoot", "vfinal"])
def test_a_change_in_either_figure_counts(figure):
    runs = _runs(0.0, 0.0)
    runs[-1] = _run(COLD, 500e-9, 0.1 - (0.6e-3 if figure == "overshoot" else 0), 2.4 - (0.6e-3 if figure == "vfinal" else 0))
    assert choose(runs)[0] == pytest.approx(250e-9)


def test_the_deviation_reads_every_printed_value():
    reference = Run("step", COLD, 50e-9, {"overshoot": [0.034, 0.023], "vfinal": [2.4, 2.399]}, 1.0)
    later = Run("step", COLD, 500e-9, {"overshoot": [0.034, 0.0236], "vfinal": [2.4, 2.399]}, 1.0)
    assert ceiling.deviation(later, reference) == pytest.approx(0.6e-3)
    assert ceiling.deviation(reference, later) == pytest.approx(0.6e-3)


def test_a_case_without_a_run_at_some_ceiling_fails():
    runs = [run for run in _runs(0.0, 0.0) if not (run.place == COLD and run.ceiling == 250e-9)]
    with pytest.raises(MinshuntError, match="has no run at 250n"):
        choose(runs)


def test_a_run_that_prints_another_count_fails():
    runs = _runs(0.0, 0.0)
    runs[1] = Run("ask", HOT, 100e-9, {"overshoot": [0.1, 0.1], "vfinal": [2.4]}, 1.0)
    with pytest.raises(MinshuntError, match="printed overshoot 2 times, the reference 1 times"):
        choose(runs)


def test_a_run_that_prints_other_figures_fails():
    runs = _runs(0.0, 0.0)
    runs[1] = Run("ask", HOT, 100e-9, {"overshoot": [0.1]}, 1.0)
    with pytest.raises(MinshuntError, match="prints"):
        choose(runs)


def test_no_runs_fail():
    with pytest.raises(MinshuntError, match="no runs"):
        choose([])


# Where the study runs

def test_places_are_the_worst_at_each_source_resistance():
    found = places(Report(FIXTURE), Spec(LIMITS))
    print(found)
    assert found["ask"] == [Place("ff", -25.0, "1k"), Place("ff", -25.0, "10k"), Place("tt", 27.0, "1k")]
    assert found["step"] == [Place("ff", -25.0, "1k"), Place("ff", -25.0, "10k"), Place("tt", 27.0, "1k")]


def test_places_follow_a_larger_overshoot_in_either_order(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(FIXTURE, folder)
    path = folder / "spec/values.csv"
    lines = path.read_text().splitlines()
    for first, second in ((0.2, 0.3), (0.3, 0.2)):
        edited = [line.replace("ask_overshoot,tt rs=1k temp=125,0.068556", f"ask_overshoot,tt rs=1k temp=125,{first}")
                  .replace("ask_overshoot,ss rs=1k temp=27,0.067586", f"ask_overshoot,ss rs=1k temp=27,{second}") for line in lines]
        path.write_text("\n".join(edited) + "\n")
        found = places(Report(folder), Spec(LIMITS))["ask"][0]
        print(f"tt 125 C at {first}, ss 27 C at {second}: {found}")
        assert found == (Place("tt", 125.0, "1k") if first > second else Place("ss", 27.0, "1k"))


def test_a_report_without_a_resistance_fails(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(FIXTURE, folder)
    path = folder / "spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ask_overshoot,") or "rs=1k" in line) + "\n")
    with pytest.raises(MinshuntError, match="no value of ask_overshoot at rs=10k"):
        places(Report(folder), Spec(LIMITS))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(MinshuntError, match="is missing; run 'signoff run' first"):
        places(Report(tmp_path), Spec(LIMITS))


# The crossings run the committed decks, which must carry the conditions' ceiling

def test_crossings_accept_the_committed_decks():
    os.chdir(ROOT)
    crossings.check_ceiling(Conditions(CONDITIONS).ceiling)


def test_crossings_stop_on_a_deck_with_another_ceiling(tmp_path):
    for bench in ("step", "ask"):
        shutil.copyfile(ROOT / f"benches/limiter/{bench}.spice", tmp_path / f"{bench}.spice")
    ask = tmp_path / "ask.spice"
    ask.write_text(with_ceiling(ask.read_text(), 2 * Conditions(CONDITIONS).ceiling))
    with pytest.raises(MinshuntError, match="ask.spice runs with the ceilings"):
        crossings.check_ceiling(Conditions(CONDITIONS).ceiling, tmp_path)


def test_crossings_stop_on_a_missing_deck(tmp_path):
    shutil.copyfile(ROOT / "benches/limiter/ask.spice", tmp_path / "ask.spice")
    with pytest.raises(MinshuntError, match="step.spice is missing"):
        crossings.check_ceiling(Conditions(CONDITIONS).ceiling, tmp_path)


def test_the_crossings_report_names_the_ceiling(tmp_path):
    case = crossings.Case("ss_cold_low_rc", "iq", -25.0)
    path, misses = crossings.write_crossings([(case, ("signoff sim ...", {"iq": [1e-6]}))], LIMITS, tmp_path / "c.rst", 250e-9)
    text = path.read_text()
    assert "time-step ceiling of 250ns" in text and misses == []


# The study's own run at the committed ceiling against signoff sim

def test_the_run_at_the_committed_ceiling_must_repeat_signoff():
    runs = [_run(COLD, 50e-9, 0.108417), _run(COLD, 100e-9, 0.108429)]
    ceiling.repeats(runs, {"overshoot": [0.108429], "vfinal": [2.4]}, 100e-9)
    with pytest.raises(MinshuntError, match="run again at 100n printed"):
        ceiling.repeats(runs, {"overshoot": [0.108431], "vfinal": [2.4]}, 100e-9)
    with pytest.raises(MinshuntError, match="run again at 50n printed"):
        ceiling.repeats(runs, {"overshoot": [0.108429], "vfinal": [2.4]}, 50e-9)


def test_a_committed_ceiling_that_was_not_studied_fails():
    with pytest.raises(MinshuntError, match="committed ceiling of 200n is not among those studied"):
        ceiling.repeats([_run(COLD, 50e-9, 0.1)], {"overshoot": [0.1], "vfinal": [2.4]}, 200e-9)
