"""Bandgap benches on the schematic netlist"""

import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, apply_fault
from minshunt.blocks.bandgap.sizing import Conditions
from minshunt.spec import Spec
from minshunt.spice import corner_header, kit_spiceinit

SPEC = Spec(ROOT / "signoff/bandgap.limits.toml")
SIZING = json.loads((ROOT / "designs/bandgap/sizing.json").read_text())
PREDICTED = next(record["vref_27"] for record in SIZING["tempco"] if record["corner"] == "tt")
PLACES = [(corner.name, temperature) for corner in SPEC.corners for temperature in (-25, 27, 125)]

# VREF of a run that reached the operating state, against the prediction at tt and 27 C
WINDOW = 0.05

# Source resistance of the carrier pause that READY rides
PAUSE = Conditions(ROOT / "designs/bandgap/conditions.toml").get("pause", "rs")


def netlist_copy(folder, fault=None):
    """The committed netlist in folder, with a planted-bug patch applied when given."""
    target = folder / "designs/bandgap/bandgap.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "designs/bandgap/bandgap.spice", target)
    if fault:
        apply_fault(folder, fault)
    return target


def run_bench(folder, bench, corner, temperature, netlist, params=None, edit=None):
    """Figures of a committed bench deck, run at a corner and temperature on a netlist."""
    text = (ROOT / f"benches/bandgap/{bench}.spice").read_text()
    # the deck's own include of the committed cell gives way to the netlist under test
    text, count = re.subn(r"^\.include \.\./\.\./designs/bandgap/bandgap\.spice$", "", text, flags=re.M)
    assert count == 1, f"{bench}: no include of the cell to replace"
    header = corner_header(SPEC.corner(corner), temperature) + f"\n.include {netlist}"
    text, count = re.subn(r"^\.lib .*sky130\.lib\.spice tt$", lambda _: header, text, flags=re.M)
    assert count == 1, f"{bench}: no model line to replace"
    for name, value in (params or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"{bench}: no parameter {name}"
    if edit:
        text = edit(text)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}_{corner}_{temperature}.spice"
    deck.write_text(text)
    print(f"running {bench} at {corner} {temperature} C")
    # A planted fault can leave a measure with nothing to find, so ngspice's errors are read, not raised
    init = kit_spiceinit(folder / "run")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    output = done.stdout + done.stderr
    assert "Compatibility modes selected: hs" in output, "the kit's start-up file was not read"
    assert done.returncode == 0, f"ngspice stopped on {deck.name}"
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures, output


@pytest.mark.parametrize("corner, temperature", PLACES, ids=[f"{corner}{temperature}" for corner, temperature in PLACES])
def test_start_from_zero_reaches_the_operating_state(tmp_path, corner, temperature):
    figures, _ = run_bench(tmp_path, "start", corner, temperature, netlist_copy(tmp_path), {"ramp": "1u"})
    print(f"VREF settles at {figures['vref_settled']:.4f} V, predicted {PREDICTED:.4f} V")
    assert abs(figures["vref_settled"] - PREDICTED) < WINDOW
    assert "tready" in figures, "READY never rose"


def test_start_up_removed_stays_in_the_zero_current_state(tmp_path):
    netlist = netlist_copy(tmp_path, "bandgap_no_startup.patch")
    figures, _ = run_bench(tmp_path, "start", "tt", 27, netlist, {"ramp": "1u"})
    limit = SPEC.row("ready_time").high
    print(f"without the start-up VREF sits at {figures['vref_settled']:.3f} V; tready {figures.get('tready', 'not measured')}")
    assert figures["vref_settled"] < PREDICTED - WINDOW
    assert "tready" not in figures or figures["tready"] > limit


@pytest.mark.parametrize("corner, temperature", PLACES, ids=[f"{corner}{temperature}" for corner, temperature in PLACES])
def test_ready_holds_through_the_carrier_pause(tmp_path, corner, temperature):
    figures, _ = run_bench(tmp_path, "restart", corner, temperature, netlist_copy(tmp_path), {"rs": f"{PAUSE:g}"})
    print(f"VREC dips to {figures['vrec_least']:.3f} V; READY stays {figures['ready_hold']:.3f} V above half of VREC")
    assert figures["ready_hold"] > 0


def test_ready_without_its_delay_falls_in_the_carrier_pause(tmp_path):
    netlist = netlist_copy(tmp_path, "bandgap_ready_no_delay.patch")
    figures, _ = run_bench(tmp_path, "restart", "tt", 27, netlist, {"rs": f"{PAUSE:g}"})
    print(f"READY falls to {figures['ready_hold']:.3f} V from half of VREC")
    assert figures["ready_hold"] < 0


def _print_ends(text):
    # print VREF at both ends of the sweep beside the deck's own figures
    return text.replace("print vref_least vref_greatest drift", "let cold = vref[0]\nlet hot = vref[length(vref) - 1]\nprint vref_least vref_greatest drift cold hot")


def _operating_point(temperature):
    def edit(text):
        start = text.index(".control")
        header = text[:start].replace(".temp 27", f".temp {temperature}")
        header = re.sub(r"^\.temp .*$", f".temp {temperature}", header, flags=re.M)
        return header + ".control\nset num_threads=1\nop\nlet alone = v(vref)\nprint alone\n.endc\n.end\n"
    return edit


def test_temperature_sweep_agrees_with_separate_runs(tmp_path):
    netlist = netlist_copy(tmp_path)
    sweep, _ = run_bench(tmp_path, "tempco", "tt", 27, netlist, edit=_print_ends)
    for name, temperature in (("cold", -25), ("hot", 125)):
        alone, _ = run_bench(tmp_path / name, "tempco", "tt", temperature, netlist, edit=_operating_point(temperature))
        print(f"{temperature} C: {sweep[name]:.6f} V in the sweep, {alone['alone']:.6f} V alone")
        assert abs(sweep[name] - alone["alone"]) < 0.5e-3


def test_a_point_in_the_zero_current_state_is_caught_and_solved_again(tmp_path):
    # Y tied to VREC holds the output mirror off through both sweeps, which is the zero-current
    # state; the tie is opened before the points are confirmed
    netlist = netlist_copy(tmp_path)
    text, count = re.subn(r"^\.ends\b", "RZERO VREC Y 1\n.ends", netlist.read_text(), count=1, flags=re.M)
    assert count == 1, "the netlist has no .ends line"
    netlist.write_text(text)

    def edit(deck):
        return deck.replace("* copy both sweeps", "alter r.xdut.rzero = 1e15\n* copy both sweeps", 1)

    figures, output = run_bench(tmp_path, "dc", "tt", 27, netlist, edit=edit)
    caught = output.count("confirm: VREF is off its prediction")
    print(f"{caught} points caught in the zero-current state; line {figures.get('line')}, headroom {figures.get('vmin')}")
    assert caught > 0
    assert "no operating point confirmed" not in output
    assert figures["line"] < SPEC.row("line").high


def test_tail_current_against_its_prediction(tmp_path):
    # No bench prints the tail current, so an operating point reads the pair's two drain currents
    predicted = SIZING["design"]["tail_current"]
    model = "msky130_fd_pr__pfet_g5v0d10v5"

    def edit(text):
        start = text.index(".control")
        probes = " ".join(f"@m.xdut.x{name}.{model}[id]" for name in ("mp1", "mp2"))
        return (text[:start] + f".control\nset num_threads=1\nsave {probes} v(vref)\nop\n"
                f"let tail = abs(@m.xdut.xmp1.{model}[id]) + abs(@m.xdut.xmp2.{model}[id])\nprint tail\n.endc\n.end\n")

    figures, _ = run_bench(tmp_path, "tempco", "tt", 27, netlist_copy(tmp_path), edit=edit)
    print(f"tail current {figures['tail'] * 1e9:.1f} nA in simulation, {predicted * 1e9:.1f} nA predicted")
    assert abs(figures["tail"] / predicted - 1) < 0.1


def _ready_held_high(folder):
    """A netlist copy whose READY output stage is held on, so that READY follows VREC."""
    netlist = netlist_copy(folder)
    text = netlist.read_text()
    text, count = re.subn(r"^(XMROP READY) DB ", r"\1 VSS ", text, flags=re.M)
    text, second = re.subn(r"^(XMRON READY) DB ", r"\1 VSS ", text, flags=re.M)
    assert count == second == 1, "the READY output stage was not found"
    netlist.write_text(text)
    return netlist


def test_ready_that_never_falls_is_read_at_the_ramp_end(tmp_path):
    netlist = _ready_held_high(tmp_path)
    figures, output = run_bench(tmp_path, "step", "tt", 27, netlist)
    print(f"drop ratio {figures['drop_ratio']:.4f}; step deviation {figures['deviation'] * 1e3:.2f} mV")
    assert "Error" not in output
    assert figures["drop_ratio"] < SPEC.row("ready_release").low
    assert figures["deviation"] < SPEC.row("step_ring").high


def test_ready_that_never_falls_in_the_pause_counts_from_the_threshold(tmp_path):
    netlist = _ready_held_high(tmp_path)
    figures, _ = run_bench(tmp_path, "restart", "tt", 27, netlist, {"rs": "1000"})
    print(f"READY least {figures['ready_hold']:.3f} V over half VREC; tready {figures['tready']:g} s, error {figures['ready_error']:.4f}")
    assert figures["ready_hold"] > 0
    assert figures["tready"] == 0
    assert figures["ready_error"] > 0
