"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.kit import kit_file
from minshunt.spec import quantity

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)[ \t]*$", re.M)
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open input file|no such vector", re.M)


def kit_spiceinit(folder):
    """Write the kit's ngspice start-up file into folder, with one solver thread."""
    source = kit_file("libs.tech/combined/spinit")
    # ngspice runs in the deck's folder and reads SPICE_USERINIT_DIR from there, so a relative
    # folder would be missed and the run would go on without the kit's compatibility mode
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(source.read_text() + "set num_threads=1\n")
    return folder


def run_deck(deck, folder, minutes=10):
    """Run a deck in batch mode with the kit's start-up file. Returns ngspice's output."""
    return run_deck_timed(deck, folder, minutes)[0]


def run_deck_timed(deck, folder, minutes=10):
    """Run a deck as run_deck does. Returns ngspice's output and the CPU seconds of its process."""
    if shutil.which("ngspice") is None:
        raise MinshuntError("ngspice is not on PATH")
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise MinshuntError(f"deck {deck} is missing")
    folder = kit_spiceinit(folder)
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        # Reap ngspice with wait4, which gives the CPU time of that process alone
        _, status, usage = os.wait4(process.pid, 0)
        timed_out = not timer.is_alive()
        timer.cancel()
    if timed_out:
        raise MinshuntError(f"ngspice ran past {minutes} minutes on {deck}")
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    if process.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {process.returncode}"
        raise MinshuntError(f"ngspice failed on {deck.name}: {first}")
    return text, usage.ru_utime + usage.ru_stime


def read_figures(text, names):
    """{name: [values]} for each printed 'name = number'. A missing or unparsed figure fails."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match[1].lower() not in found:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MinshuntError(f"figure {match[1]} has no number: '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MinshuntError(f"figure {match[1]} is not finite: '{line.strip()}'")
        found[match[1].lower()].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise MinshuntError(f"no value printed for {', '.join(missing)}")
    return found


def corner_header(corner, temperature):
    """The kit's model files at a corner of a limits file and a temperature, as signoff loads them."""
    from minshunt.kit import kit_root
    from minshunt.templates import render

    rescap = {"nom": "typical", "low": "low", "high": "high"}
    return render("corner.spice.j2", process=corner.process, res=corner.res, cap=corner.cap, temp=f"{temperature:g}",
                  kit=kit_root() / "libs.tech/combined", rescap_res=rescap[corner.res], rescap_cap=rescap[corner.cap])


def signoff_sim(config, bench, corner, out, at=(), samples=0, schematic=False, jobs=1):
    """Run one bench at one corner with signoff sim. Returns the command and its output folder.

    at holds (name, value) pairs for --at. A failed run stops with the last line that signoff printed."""
    if shutil.which("signoff") is None:
        raise MinshuntError("signoff is not on PATH")
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    # signoff sim exits 1 when a row is missed, after printing every figure; only a run that
    # ended without its closing line has failed
    lines = (done.stdout + done.stderr).strip().splitlines()
    printed = done.stdout.strip().splitlines()
    finished = bool(printed) and printed[-1].startswith("Not a sign-off.")
    if done.returncode != 0 and not (done.returncode == 1 and finished):
        raise MinshuntError(f"signoff sim failed on {bench} at {corner}: {lines[-1:]}")
    return command, Path(out)


def single_log(out, bench):
    """The run log of the only run of a bench that signoff sim left in out."""
    logs = sorted((Path(out) / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise MinshuntError(f"signoff sim left {len(logs)} run logs of {bench} in {out}, not one")
    return logs[0].read_text()


def nanoseconds(ceiling):
    return f"{ceiling * 1e9:g}n"


def ceilings_of(deck):
    """The ceiling of every transient analysis in a deck's text, in seconds."""
    return [quantity(value, "the ceiling of a tran line") for _, value in _TRAN.findall(deck)]


def with_ceiling(deck, ceiling):
    """A deck's text with the ceiling of every transient analysis set. A deck with no such line fails."""
    if not _TRAN.search(deck):
        raise MinshuntError("the deck has no 'tran TSTEP TSTOP TSTART TMAX' line whose ceiling could be set")
    return _TRAN.sub(lambda match: match[1] + nanoseconds(ceiling), deck)
