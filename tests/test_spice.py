"""ngspice runs under the kit's start-up file"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import copy_package
from minshunt.errors import MinshuntError
from minshunt.spice import read_figures, run_deck, run_deck_timed

DECK = Path(__file__).parent / "cases/five_fingers.spice"

# Five 2 um fingers at L 1 um, tt, 27 C, VGS 0.8 V, VDS 1.5 V, as printed by the run of this file
# on commit 3e75922
FIVE_FINGERS = 1.680119e-6


def _currents(text):
    figures = read_figures(text, ["five_fingers", "one_finger"])
    five, one = figures["five_fingers"][0], figures["one_finger"][0]
    print(f"five fingers {five:.7g} A, one finger {one:.7g} A, ratio {five / one:.5f}")
    return five, one


def _binned_by_finger(five, one):
    return five == pytest.approx(5 * one, rel=1e-4) and five == pytest.approx(FIVE_FINGERS, rel=1e-3)


def test_run_deck_bins_a_multi_finger_device_by_its_finger_width(tmp_path):
    print(f"running {DECK.name} through run_deck")
    assert _binned_by_finger(*_currents(run_deck(DECK, tmp_path / "run")))


def test_a_start_up_folder_named_relative_to_the_caller_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print(f"running {DECK.name} through run_deck with the start-up file in ./init, away from the deck's folder")
    assert _binned_by_finger(*_currents(run_deck(DECK, "init")))


def test_run_without_the_kit_start_up_file_is_caught(tmp_path):
    copy = copy_package(tmp_path / "copy", "spiceinit_dropped.patch")
    script = ("import minshunt\n"
              f"assert minshunt.__file__.startswith({str(copy)!r}), minshunt.__file__\n"
              "from minshunt.spice import run_deck\n"
              f"print(run_deck({str(DECK)!r}, {str(tmp_path / 'run')!r}))\n")
    print(f"running {DECK.name} through the patched copy in {copy}")
    done = subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy)),
                          capture_output=True, text=True, check=True)
    assert not _binned_by_finger(*_currents(done.stdout))


def test_a_timed_run_reports_its_cpu_seconds(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc charging\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 1 2)\n.control\n"
                    "tran 1n 20u 0 5n\nmeas tran vend find v(b) at=20u\nprint vend\n.endc\n.end\n")
    text, cpu = run_deck_timed(deck, tmp_path / "run")
    print(f"vend printed, {cpu:.3f} s of CPU")
    assert re.search(r"^vend = 1\.0", text, re.M) or re.search(r"^vend = 9\.99", text, re.M)
    assert 0 < cpu < 60


def test_a_failing_timed_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\n.control\nsource nothing.cir\nquit 3\n.endc\n.end\n")
    with pytest.raises(MinshuntError, match="ngspice failed on"):
        run_deck_timed(deck, tmp_path / "run")


def test_a_run_past_its_time_fails(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text("* a long transient\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 sin(0 1 1meg)\n.control\n"
                    "tran 1p 1 0 1p\n.endc\n.end\n")
    with pytest.raises(MinshuntError, match="ran past 0.02 minutes"):
        run_deck_timed(deck, tmp_path / "run", minutes=0.02)


def test_the_cpu_seconds_agree_with_gnu_time(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc driven at 1 MHz\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 sin(0 1 1meg)\n.control\n"
                    "tran 1n 300u 0 1n\n.endc\n.end\n")
    # Time three runs each way and compare the least: on a shared machine one run's CPU time was
    # seen to double while the cores' other threads were busy
    ours, gnu = [], []
    for _ in range(3):
        ours.append(run_deck_timed(deck, tmp_path / "run")[1])
        timed = subprocess.run(["/usr/bin/time", "-f", "%U %S", "ngspice", "-b", str(deck)], cwd=tmp_path,
                               capture_output=True, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path / "run")))
        user, system = map(float, timed.stderr.strip().splitlines()[-1].split())
        gnu.append(user + system)
        print(f"run_deck_timed {ours[-1]:.2f} s, GNU time {gnu[-1]:.2f} s")
    # Two runs of a second each differ by up to a quarter here, so the window only needs to catch a factor of 2
    assert 0.6 < min(ours) / min(gnu) < 1.6
