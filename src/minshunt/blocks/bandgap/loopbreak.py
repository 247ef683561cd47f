"""Bandgap loop broken at the gate of MN5"""

import re
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.kit import kit_file
from minshunt.spice import read_figures, run_deck

LIBRARY = "libs.tech/combined/sky130.lib.spice"

_STAGE = re.compile(r"^(XMN5\s+\S+\s+)X1(\s)", re.I | re.M)
_ENDS = re.compile(r"^\.ends\b.*$", re.I | re.M)

# The gate is held at X1's dc level through a large inductor, and the test signal reaches it
# through a large capacitor, so the loop is closed at dc and open above a millihertz. X1 keeps
# the Miller bank of several pF, against which the gate's own capacitance is small.
_BREAK = """\
LBREAK X1 GBREAK 1e9
CBREAK GBREAK INJECT 1
VINJECT INJECT VSS dc 0 ac 1
"""

_DECK = """\
* bandgap loop broken at the gate of MN5
.lib {library} {corner}
.include {netlist}
.temp {temperature:g}
vrec vrec 0 {vdd:g}
xdut vrec vref ready 0 bandgap
.nodeset {nodesets}
.control
set num_threads=1
ac dec 40 1 100meg
let loop = -v(xdut.x1)/v(xdut.gbreak)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac fcross when gain_db=0 fall=1
meas ac phase_at find phase_deg at=fcross
let pm = 180 + phase_at
print fcross pm
.endc
.end
"""


def split_netlist(text):
    """The bandgap netlist with MN5's gate on its own net, driven as the break needs."""
    text, count = _STAGE.subn(r"\1GBREAK\2", text)
    if count != 1:
        raise MinshuntError(f"the netlist has {count} MN5 cards with X1 as gate, not one")
    text, count = _ENDS.subn(_BREAK + ".ends bandgap", text, count=1)
    if count != 1:
        raise MinshuntError("the netlist has no .ends line")
    return text


def loop_break(netlist, folder, guess, corner="tt", temperature=27.0, vdd=2.4):
    """Crossover in Hz and phase margin in degrees of the loop broken at MN5's gate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split = folder / "bandgap_split.spice"
    split.write_text(split_netlist(Path(netlist).read_text()))
    nodesets = " ".join(f"v({'vref' if net == 'VREF' else 'xdut.' + net.lower()})={value:.4g}" for net, value in guess.items())
    deck = folder / "loop.spice"
    deck.write_text(_DECK.format(library=kit_file(LIBRARY), corner=corner, netlist=split.resolve(), temperature=temperature, vdd=vdd,
                                 nodesets=nodesets))
    figures = read_figures(run_deck(deck, folder), ["fcross", "pm"])
    return figures["fcross"][0], figures["pm"][0]
