"""Bandgap schematic page"""

from minshunt.blocks.bandgap import circuit
from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.schematic import Page, place_device, rail, resistor_chain, symbol_of

PICTURE = (5600, 2900)

# Pitch of resistor segments in a column, and the rows that suit the page best
ROW = 80
ROWS = 10

# Space between group boxes, across and down (a caption sits above each box)
GAP = 140
GAP_DOWN = 220

# Supply ports, left of the core
VREC_PORT = (-200, 100)
VSS_PORT = (-200, 200)


class Rows:
    """Heights of a group of inverters and switches: VREC rail, pfets, nfets, VSS rail and the node between."""

    def __init__(self, y0):
        self.vrec = y0 + 60
        self.p = self.vrec + 60
        self.n = self.p + 160
        self.vss = self.n + 80
        self.node = (self.p + self.n) // 2


class Sheet:
    """A page and the bandgap's devices, each placed once."""

    def __init__(self, page, found):
        self.page = page
        self.found = {device.name: device for device in found}
        self.placed = set()

    def members(self, prefix):
        return [device for name, device in self.found.items() if name.startswith(prefix)]

    def place(self, name, x, y, flip=0):
        self.placed.add(name)
        return place_device(self.page, self.found[name], x, y, 0, flip)[1]

    def chain(self, segments, x, y, per_column):
        self.placed.update(segment.name for segment in segments)
        symbol = symbol_of(segments[0])[0]
        return resistor_chain(self.page, symbol, [symbol_of(segment)[2] for segment in segments], x, y, per_column)

    def wire(self, *points):
        self.page.wire(*points)

    def label(self, start, end, net):
        """A short wire from start to end, the net's label at end facing away from the wire."""
        self.page.wire(start, end)
        self.page.label(*end, net, right=end[0] > start[0])

    def rail_label(self, end, net, right=False):
        self.page.label(*end, net, right=right)

    def body_to_source(self, pins, rail_y):
        """Tie the body to the source and run on to the rail."""
        self.wire(pins["B"], (pins["B"][0], rail_y))

    def supplies(self, pfets, nfets, rows, drops=()):
        """Tie each pfet's body to VREC and each nfet's to VSS, drop the points of drops to VSS, and label both rails."""
        for pins in pfets:
            self.body_to_source(pins, rows.vrec)
        for pins in nfets:
            self.body_to_source(pins, rows.vss)
        for x, y in drops:
            self.wire((x, y), (x, rows.vss))
        self.wire((pfets[0]["S"][0] - 80, rows.vrec), (max(pins["S"][0] for pins in pfets), rows.vrec))
        self.rail_label((pfets[0]["S"][0] - 80, rows.vrec), "VREC")
        self.wire((nfets[0]["S"][0] - 80, rows.vss), (max([pins["S"][0] for pins in nfets] + [x for x, _ in drops]), rows.vss))
        self.rail_label((nfets[0]["S"][0] - 80, rows.vss), "VSS")

    def body_out(self, pins, x, rail_y):
        """Lead the body out between the device texts to x, then to the rail."""
        self.wire(pins["B"], (x, pins["B"][1]), (x, rail_y))


def _short(model):
    return model.removeprefix(kit.PREFIX)


def _mos_size(device):
    fingers = device.params.get("nf")
    return f"{device.params['W']:g}/{device.params['L']:g}" + (f" nf {fingers}" if fingers else "")


def _cap_size(units):
    return f"{len(units)} x {units[0].params['W']:g} x {units[0].params['L']:g} um"


def _r2_rows(tap, segments):
    """Rows a column of R2 that put the READY tap on a bottom turn and end the chain partway up its last column."""
    for rows in sorted(range(2, segments), key=lambda rows: abs(rows - ROWS)):
        columns = -(-segments // rows)
        if tap % rows == 0 and tap // rows % 2 == 1 and columns % 2 == 0 and segments % rows:
            return rows
    raise MinshuntError(f"R2A's {segments} segments can't be drawn with the READY tap {tap} on a bottom turn")


def core(sheet, x0, y0):
    """R2A to Q1 and R2B and R1 to the Q2 array, each chain hanging from VREF."""
    r2a, r2b, r1 = sheet.members("R2A_"), sheet.members("R2B_"), sheet.members("R1_")
    array = sheet.members("Q2_")
    tap = sheet.found["MRH"].nets[1]
    rows = _r2_rows(int(tap.removeprefix("R2A_")), len(r2a))
    top = y0 + 200
    vref_y = y0 + 60
    array_y = top + rows * ROW + 60

    # draw R2A, tapped at a bottom turn
    left_a = x0 + 130
    chain_a = sheet.chain(r2a, left_a, top, rows)
    sheet.wire(chain_a.start, (chain_a.start[0], vref_y))
    tap_point = chain_a.taps[int(tap.removeprefix("R2A_")) - 1]
    sheet.label(tap_point, (tap_point[0], tap_point[1] + 40), tap)

    # hang Q1 from A
    q1_x = chain_a.end[0] + 160
    q1 = sheet.place("Q1", q1_x, array_y)
    a_y = chain_a.end[1] - 70
    sheet.wire(chain_a.end, (chain_a.end[0], a_y), (q1["emitter"][0], a_y), q1["emitter"])
    sheet.label((q1["emitter"][0], a_y), (q1["emitter"][0] + 60, a_y), "A")
    body_a_x = q1_x + 200

    # draw R2B and R1 in series
    left_b = body_a_x + 140
    chain_b = sheet.chain(r2b, left_b, top, rows)
    sheet.wire(chain_b.start, (chain_b.start[0], vref_y))
    sheet.wire((left_a - 60, vref_y), (chain_b.start[0], vref_y))
    sheet.rail_label((left_a - 60, vref_y), "VREF")
    chain_1 = sheet.chain(r1, chain_b.end[0] + 240, top, len(r1))
    b_y = top - 40
    sheet.wire(chain_b.end, (chain_b.end[0], b_y), (chain_1.start[0], b_y), chain_1.start)
    sheet.label((chain_b.end[0], chain_b.end[1] - 70), (chain_b.end[0] + 60, chain_b.end[1] - 70), "B")

    # place the Q2 array in rows
    columns = 6
    pitch_x, pitch_y = 220, 140
    array_x = left_b + 20
    c_x = array_x - 60
    vss_x = array_x + (columns - 1) * pitch_x + 200
    c_rails = []
    for start in range(0, len(array), columns):
        y = array_y + start // columns * pitch_y
        units = [sheet.place(device.name, array_x + index * pitch_x, y) for index, device in enumerate(array[start:start + columns])]
        for unit in units:
            sheet.wire(unit["emitter"], (unit["emitter"][0], y - 50))
            sheet.wire(unit["base"], (unit["base"][0], y + 50))
            sheet.wire(unit["collector"], (unit["collector"][0], y + 50))
        sheet.wire((c_x, y - 50), (units[-1]["emitter"][0], y - 50))
        sheet.wire((units[0]["base"][0], y + 50), (vss_x, y + 50))
        c_rails.append(y - 50)
    sheet.wire((c_x, c_rails[0]), (c_x, c_rails[-1]))
    sheet.wire(chain_1.end, (chain_1.end[0], c_rails[0]))

    # tie bodies and bases to VSS
    bottom = c_rails[-1] + 150
    sheet.wire(chain_a.body, (body_a_x, chain_a.body[1]), (body_a_x, bottom))
    sheet.wire(chain_b.body, (vss_x, chain_b.body[1]), (vss_x, bottom))
    sheet.wire(chain_1.body, (vss_x, chain_1.body[1]))
    sheet.wire(q1["base"], (q1["base"][0], bottom))
    sheet.wire(q1["collector"], (q1["collector"][0], bottom))
    sheet.wire((q1["base"][0] - 60, bottom), (vss_x, bottom))
    sheet.rail_label((q1["base"][0] - 60, bottom), "VSS")

    resistor = r2a[0]
    caption = (f"core: 1 and {len(array)} {_short(sheet.found['Q1'].model)}, R1 {len(r1)} and R2 2 x {len(r2a)} segments "
               f"of {resistor.params['L']:g} x {resistor.params['W']:g} um {_short(resistor.model)}")
    sheet.page.group("core", x0, y0, vss_x + 40, bottom + 40, caption)
    return vss_x + 40, bottom + 40


def first_stage(sheet, x0, y0):
    """Tail chain from VREC, input pair and mirror, the tail's bodies led over the top to VSS."""
    through, kick = sheet.members("RT_"), sheet.members("RK_")
    if len(kick) >= len(through):
        raise MinshuntError(f"the tail's {len(kick)} kick segments can't stand beside its {len(through)} others")
    top = y0 + 200

    # run the tail from VREC to T
    left = x0 + 130
    chain = sheet.chain(through + kick, left, top, len(through))
    sheet.label(chain.start, (chain.start[0], y0 + 60), "VREC")
    tap = chain.taps[len(through) - 1]
    sheet.label(tap, (tap[0], tap[1] + 40), "K")

    # place the pair, bodies on T
    mirror_y = top + (len(through) - len(kick)) * ROW - 140
    pair_y = mirror_y - 300
    p1_x = left + 260
    p2_x = p1_x + 300
    mp1 = sheet.place("MP1", p1_x, pair_y)
    mp2 = sheet.place("MP2", p2_x, pair_y, flip=1)
    t_y = pair_y - 50
    sheet.body_to_source(mp1, t_y)
    sheet.body_to_source(mp2, t_y)
    sheet.wire(chain.end, (chain.end[0], t_y), (mp2["S"][0], t_y))
    sheet.label(mp1["G"], (mp1["G"][0] - 40, pair_y), "A")
    sheet.label(mp2["G"], (mp2["G"][0] + 40, pair_y), "B")

    # face the mirror across its gates
    mn3 = sheet.place("MN3", p1_x + 40, mirror_y, flip=1)
    mn4 = sheet.place("MN4", p2_x - 40, mirror_y)
    vss_y = mirror_y + 80
    sheet.body_to_source(mn3, vss_y)
    sheet.body_to_source(mn4, vss_y)
    middle = (p1_x + p2_x) // 2
    sheet.wire(mn3["G"], mn4["G"])
    sheet.wire((middle, mirror_y), (middle, mirror_y - 60), (mn3["D"][0], mirror_y - 60))
    sheet.wire(mp1["D"], mn3["D"])
    sheet.wire(mp2["D"], mn4["D"])
    sheet.label((mp1["D"][0], pair_y + 100), (mp1["D"][0] - 60, pair_y + 100), "X0")
    sheet.label((mp2["D"][0], pair_y + 100), (mp2["D"][0] + 60, pair_y + 100), "X1")

    # tie mirror and tail to VSS
    right = p2_x + 140
    sheet.wire(chain.body, (right, chain.body[1]), (right, vss_y))
    sheet.wire((mn3["S"][0] - 60, vss_y), (right, vss_y))
    sheet.rail_label((mn3["S"][0] - 60, vss_y), "VSS")

    found = sheet.found
    caption = (f"first stage: tail {len(through)} + {len(kick)} x {through[0].params['L']:g} um {_short(through[0].model)}, "
               f"MP1/MP2 {_mos_size(found['MP1'])}, MN3/MN4 {_mos_size(found['MN3'])}")
    sheet.page.group("first stage", x0, y0, right + 60, tap[1] + 80, caption)
    return right + 60, tap[1] + 80


def second_stage(sheet, x0, y0):
    """MN5 driving the MP6 diode, MP7 mirroring its current into VREF. Returns the box and where VREF leaves."""
    # place the output mirror
    pair_y = y0 + 220
    mp6 = sheet.place("MP6", x0 + 200, pair_y, flip=1)
    mp7 = sheet.place("MP7", x0 + 420, pair_y)
    vrec_y = pair_y - 60
    sheet.body_to_source(mp6, vrec_y)
    sheet.body_to_source(mp7, vrec_y)
    sheet.wire((mp6["S"][0] - 60, vrec_y), (mp7["S"][0], vrec_y))
    sheet.rail_label((mp6["S"][0] - 60, vrec_y), "VREC")

    # hang MN5 below the diode
    n5_y = pair_y + 200
    mn5 = sheet.place("MN5", mp6["D"][0] - 20, n5_y)
    sheet.wire(mp6["G"], mp7["G"])
    middle = (mp6["G"][0] + mp7["G"][0]) // 2
    sheet.wire(mp6["D"], mn5["D"])
    sheet.wire((mp6["D"][0], pair_y + 60), (middle, pair_y + 60), (middle, pair_y))
    sheet.label((mp6["D"][0], pair_y + 110), (mp6["D"][0] - 60, pair_y + 110), "Y")
    sheet.label(mn5["G"], (mn5["G"][0] - 40, n5_y), "X1")
    vss_y = n5_y + 80
    sheet.body_to_source(mn5, vss_y)
    sheet.wire((mn5["S"][0] - 60, vss_y), (mn5["S"][0], vss_y))
    sheet.rail_label((mn5["S"][0] - 60, vss_y), "VSS")

    # lead VREF to the port
    out = (mp7["D"][0] + 260, pair_y + 110)
    sheet.wire(mp7["D"], (mp7["D"][0], out[1]), out)
    sheet.label((out[0] - 60, out[1]), (out[0] - 60, out[1] - 40), "VREF")

    found = sheet.found
    caption = f"second stage: MN5 {_mos_size(found['MN5'])}, MP6 {_mos_size(found['MP6'])}, MP7 {_mos_size(found['MP7'])}"
    right = out[0] - 100
    sheet.page.group("second stage", x0, y0, right, vss_y + 40, caption)
    return (right, vss_y + 40), out


def compensation(sheet, x0, y0):
    """CC on X1 in a row, and below it CREF and CFB from VREF and CY from VREC."""
    page = sheet.page
    pitch = 200
    left = x0 + 200
    upper = y0 + 100
    lower = upper + 260

    # place the CC bank
    units = sheet.members("CC_")
    pins = [sheet.place(device.name, left + index * pitch, upper) for index, device in enumerate(units)]
    rail(page, [unit["c0"] for unit in pins], y=upper - 60)
    sheet.label((left, upper - 60), (left - 60, upper - 60), "X1")
    rail(page, [unit["c1"] for unit in pins], y=upper + 60)

    # place CREF, CFB and CY
    feedback = sheet.members("CFB_")
    cref = sheet.place(sheet.members("CREF_")[0].name, left, lower)
    fb = [sheet.place(device.name, left + (index + 1) * pitch, lower) for index, device in enumerate(feedback)]
    rail(page, [cref["c0"]] + [unit["c0"] for unit in fb], y=lower - 60)
    sheet.label((left + pitch // 2, lower - 60), (left + pitch // 2, lower - 100), "VREF")
    rail(page, [unit["c1"] for unit in fb], y=lower + 60)
    sheet.label((fb[-1]["c1"][0], lower + 60), (fb[-1]["c1"][0] + 60, lower + 60), "B")
    sheet.wire(cref["c1"], (left, lower + 60), (left - 100, lower + 60), (left - 100, upper + 60), (left, upper + 60))
    sheet.label((left - 100, lower + 60), (left - 140, lower + 60), "VSS")
    cy = sheet.place(sheet.members("CY_")[0].name, left + (len(feedback) + 2) * pitch, lower)
    sheet.label(cy["c0"], (cy["c0"][0], lower - 60), "VREC")
    sheet.label(cy["c1"], (cy["c1"][0], lower + 60), "Y")

    caption = (f"compensation: CC {_cap_size(units)}, CFB {_cap_size(feedback)}, CY {_cap_size(sheet.members('CY_'))}, "
               f"CREF {_cap_size(sheet.members('CREF_'))}")
    right = left + max(len(units), len(feedback) + 3) * pitch
    page.group("compensation", x0, y0, right, lower + 100, caption)
    return right, lower + 100


def start_up(sheet, x0, y0):
    """S integrates the output current against MSL; while it is low, MSK kicks the tail and SB is high."""
    rows = Rows(y0)

    # build S from MSS, MSL and CS
    mss = sheet.place("MSS", x0 + 160, rows.p)
    msl = sheet.place("MSL", x0 + 160, rows.n)
    sheet.label(mss["G"], (mss["G"][0] - 40, rows.p), "Y")
    sheet.label(msl["G"], (msl["G"][0] - 40, rows.n), "X0")
    sheet.wire(mss["D"], msl["D"])
    cs = sheet.place(sheet.members("CS_")[0].name, x0 + 400, rows.node + 70)

    # add the kick and the inverter
    msk = sheet.place("MSK", x0 + 620, rows.p)
    msip = sheet.place("MSIP", x0 + 860, rows.p)
    msin = sheet.place("MSIN", x0 + 860, rows.n)
    input_x = msip["G"][0] - 40
    sheet.wire(mss["D"], (mss["D"][0], rows.node), (input_x, rows.node))
    sheet.wire(cs["c0"], (cs["c0"][0], rows.node))
    sheet.wire((msk["G"][0] - 40, rows.node), (msk["G"][0] - 40, rows.p), msk["G"])
    sheet.wire(msip["G"], (input_x, rows.p), (input_x, rows.n), msin["G"])
    sheet.label((x0 + 500, rows.node), (x0 + 500, rows.node - 40), "S")
    sheet.label(msk["D"], (msk["D"][0], msk["D"][1] + 20), "K")
    sheet.wire(msip["D"], msin["D"])
    sheet.label((msip["D"][0], rows.node), (msip["D"][0] + 120, rows.node), "SB")

    # tie the supplies
    sheet.supplies((mss, msk, msip), (msl, msin), rows, drops=(cs["c1"],))

    found = sheet.found
    caption = (f"start-up: MSS {_mos_size(found['MSS'])}, MSL {_mos_size(found['MSL'])}, MSK {_mos_size(found['MSK'])}, "
               f"CS {_cap_size(sheet.members('CS_'))}")
    right = msip["D"][0] + 280
    sheet.page.group("start-up", x0, y0, right, rows.vss + 40, caption)
    return right, rows.vss + 40


def switches(sheet, x0, y0):
    """While SB is high, MSAB shorts A to B and MSE shorts X1 to X0."""
    sb_y = y0 + 150
    n_y = y0 + 280
    vss_y = n_y + 80

    # gate both switches from SB
    msab = sheet.place("MSAB", x0 + 220, n_y)
    mse = sheet.place("MSE", x0 + 500, n_y)
    drop_ab = msab["G"][0] - 40
    drop_e = mse["G"][0] - 40
    sheet.wire((x0 + 60, sb_y), (drop_e, sb_y), (drop_e, n_y), mse["G"])
    sheet.wire((drop_ab, sb_y), (drop_ab, n_y), msab["G"])
    sheet.rail_label((x0 + 60, sb_y), "SB")
    sheet.label(msab["D"], (msab["D"][0], msab["D"][1] - 25), "A")
    sheet.label(msab["S"], (msab["S"][0], msab["S"][1] + 25), "B")
    sheet.label(mse["D"], (mse["D"][0], mse["D"][1] - 25), "X1")
    sheet.label(mse["S"], (mse["S"][0], mse["S"][1] + 25), "X0")

    # tie the bodies to VSS
    sheet.body_out(msab, msab["B"][0] + 120, vss_y)
    sheet.body_out(mse, mse["B"][0] + 120, vss_y)
    sheet.wire((x0 + 60, vss_y), (mse["B"][0] + 120, vss_y))
    sheet.rail_label((x0 + 60, vss_y), "VSS")

    caption = f"start-up switches: MSAB and MSE {_mos_size(sheet.found['MSAB'])}"
    right = mse["B"][0] + 180
    sheet.page.group("start-up switches", x0, y0, right, vss_y + 40, caption)
    return right, vss_y + 40


def sense(sheet, x0, y0):
    """MRH compares VREC with the R2A tap against MRHN; H and its inverse HB."""
    rows = Rows(y0)

    # sense VREC against the tap
    mrh = sheet.place("MRH", x0 + 200, rows.p)
    mrhn = sheet.place("MRHN", x0 + 200, rows.n)
    tap = sheet.found["MRH"].nets[1]
    sheet.label(mrh["G"], (mrh["G"][0] - 40, rows.p), tap)
    sheet.label(mrhn["G"], (mrhn["G"][0] - 40, rows.n), "X0")
    sheet.wire(mrh["D"], mrhn["D"])

    # invert H to HB
    mrhip = sheet.place("MRHIP", x0 + 480, rows.p)
    mrhin = sheet.place("MRHIN", x0 + 480, rows.n)
    input_x = mrhip["G"][0] - 40
    sheet.wire(mrh["D"], (mrh["D"][0], rows.node), (input_x, rows.node))
    sheet.wire(mrhip["G"], (input_x, rows.p), (input_x, rows.n), mrhin["G"])
    sheet.label((x0 + 330, rows.node), (x0 + 330, rows.node - 40), "H")
    sheet.wire(mrhip["D"], mrhin["D"])
    sheet.label((mrhip["D"][0], rows.node), (mrhip["D"][0] + 100, rows.node), "HB")

    # tie the supplies
    sheet.supplies((mrh, mrhip), (mrhn, mrhin), rows)

    found = sheet.found
    caption = f"READY sense: MRH {_mos_size(found['MRH'])} from {tap}, MRHN {_mos_size(found['MRHN'])}"
    right = mrhip["D"][0] + 180
    sheet.page.group("ready sense", x0, y0, right, rows.vss + 40, caption)
    return right, rows.vss + 40


def delay(sheet, x0, y0):
    """D pulled up through MRU, MRUH and MRUS and pulled down by MRDS, MRDH over MRD, and MRL; CD holds it."""
    vrec_y = y0 + 100
    column = x0 + 220

    # stack the pull-ups from VREC
    mru = sheet.place("MRU", column, vrec_y + 60)
    mruh = sheet.place("MRUH", column, vrec_y + 150)
    mrus = sheet.place("MRUS", column, vrec_y + 240)
    sheet.wire(mru["D"], mruh["S"])
    sheet.wire(mruh["D"], mrus["S"])
    sheet.body_to_source(mru, vrec_y)
    body_x = column + 140
    sheet.body_out(mrus, body_x, vrec_y)
    sheet.wire(mruh["B"], (body_x, mruh["B"][1]))
    sheet.wire((mru["S"][0], vrec_y), (body_x + 60, vrec_y))
    sheet.rail_label((body_x + 60, vrec_y), "VREC", right=True)
    sheet.label(mru["G"], (mru["G"][0] - 60, mru["G"][1]), "Y")

    # add the pull-downs on D
    d_y = vrec_y + 300
    n_y = vrec_y + 360
    mrds = sheet.place("MRDS", column, n_y)
    sheet.wire(mrus["D"], mrds["D"])
    sb_x = column - 60
    sheet.wire(mrus["G"], (sb_x, mrus["G"][1]), (sb_x, n_y), mrds["G"])
    sheet.label((sb_x, d_y), (sb_x - 40, d_y), "SB")
    mrl = sheet.place("MRL", column + 280, n_y)
    sheet.label(mrl["G"], (mrl["G"][0] - 40, n_y), "X0")
    cd = sheet.place(sheet.members("CD_")[0].name, column + 500, n_y + 10)
    stack = column + 780
    mrdh = sheet.place("MRDH", stack, n_y, flip=1)
    mrd = sheet.place("MRD", stack, n_y + 90, flip=1)
    sheet.wire(mrdh["S"], mrd["D"])
    sheet.wire(mrus["D"], (mrus["D"][0], d_y), (mrdh["D"][0], d_y), mrdh["D"])
    sheet.wire(mrl["D"], (mrl["D"][0], d_y))
    sheet.wire(cd["c0"], (cd["c0"][0], d_y))
    sheet.label((stack - 80, d_y), (stack - 80, d_y - 40), "D")
    sheet.label(mrd["G"], (mrd["G"][0] + 60, mrd["G"][1]), "X1")

    # Route HB over the top, since the D wire boxes in MRDH's gate.
    hb_y = vrec_y - 50
    hb_x = column - 160
    sheet.wire(mruh["G"], (hb_x, mruh["G"][1]), (hb_x, hb_y), (stack + 60, hb_y), (stack + 60, n_y), mrdh["G"])
    sheet.label((hb_x, hb_y), (hb_x - 40, hb_y), "HB")

    # tie the bodies to VSS
    vss_y = n_y + 180
    sheet.body_to_source(mrds, vss_y)
    sheet.body_to_source(mrl, vss_y)
    sheet.body_to_source(mrd, vss_y)
    sheet.wire(cd["c1"], (cd["c1"][0], vss_y))
    sheet.body_out(mrdh, mrdh["B"][0] - 120, vss_y)
    sheet.wire((column - 40, vss_y), (mrd["S"][0], vss_y))
    sheet.rail_label((column - 40, vss_y), "VSS")

    found = sheet.found
    caption = (f"READY delay: MRU {_mos_size(found['MRU'])}, MRD {_mos_size(found['MRD'])}, MRL {_mos_size(found['MRL'])}, "
               f"CD {_cap_size(sheet.members('CD_'))}")
    right = stack + 160
    sheet.page.group("ready delay", x0, y0, right, vss_y + 40, caption)
    return right, vss_y + 40


def output(sheet, x0, y0):
    """D through two inverters to READY, CR on READY. Returns the box and where READY leaves."""
    rows = Rows(y0)

    # invert D twice
    mrdip = sheet.place("MRDIP", x0 + 200, rows.p)
    mrdin = sheet.place("MRDIN", x0 + 200, rows.n)
    input_x = mrdip["G"][0] - 40
    sheet.wire(mrdip["G"], (input_x, rows.p), (input_x, rows.n), mrdin["G"])
    sheet.label((input_x, rows.node), (input_x - 40, rows.node), "D")
    sheet.wire(mrdip["D"], mrdin["D"])

    mrop = sheet.place("MROP", x0 + 500, rows.p)
    mron = sheet.place("MRON", x0 + 500, rows.n)
    second_x = mrop["G"][0] - 40
    sheet.wire(mrdip["D"], (mrdip["D"][0], rows.node), (second_x, rows.node))
    sheet.wire(mrop["G"], (second_x, rows.p), (second_x, rows.n), mron["G"])
    sheet.label((mrdip["D"][0] + 120, rows.node), (mrdip["D"][0] + 120, rows.node - 40), "DB")
    sheet.wire(mrop["D"], mron["D"])

    # lead READY past CR to the port
    cr = sheet.place(sheet.members("CR_")[0].name, x0 + 720, rows.node + 70)
    out = (cr["c0"][0] + 200, rows.node)
    sheet.wire(mrop["D"], (mrop["D"][0], rows.node), out)
    sheet.wire(cr["c0"], (cr["c0"][0], rows.node))
    sheet.label((out[0] - 60, rows.node), (out[0] - 60, rows.node - 40), "READY")

    # tie the supplies
    sheet.supplies((mrdip, mrop), (mrdin, mron), rows, drops=(cr["c1"],))

    found = sheet.found
    caption = f"READY output: inverters {_mos_size(found['MRDIP'])}, CR {_cap_size(sheet.members('CR_'))}"
    right = out[0] - 40
    sheet.page.group("ready output", x0, y0, right, rows.vss + 40, caption)
    return (right, rows.vss + 40), out


def _draw(sheet):
    """Draw every group, the amplifier left to right on top and start-up and READY below. Returns where VREF and READY leave."""
    # lay out the amplifier on top
    core_right, core_bottom = core(sheet, 0, 0)
    first_right, first_bottom = first_stage(sheet, core_right + GAP, 0)
    (_, second_bottom), vref = second_stage(sheet, first_right + GAP, 0)
    _, compensation_bottom = compensation(sheet, core_right + GAP, max(first_bottom, second_bottom) + GAP_DOWN)

    # put start-up and READY below
    x, y = 0, max(core_bottom, compensation_bottom) + GAP_DOWN
    for group in (start_up, switches, sense, delay):
        x = group(sheet, x, y)[0] + GAP
    _, ready = output(sheet, x, y)

    # check every device is drawn
    missing = sorted(set(sheet.found) - sheet.placed)
    if missing:
        raise MinshuntError(f"the bandgap page leaves out {', '.join(missing)}")
    return vref, ready


def bandgap_page(sizes, source):
    """The bandgap drawn for a reader, every device from circuit.devices."""
    found = circuit.devices(sizes)

    # Draw once to find where VREF and READY leave. xschem orders the subcircuit's pins as the ports come in the
    # file, so the ports go in before the groups.
    vref, ready = _draw(Sheet(Page(""), found))
    page = Page(f"Written by minshunt draw bandgap from {source}. Do not edit: 'make update' rewrites it.")
    page.port("iopin", *VREC_PORT, "VREC", right=True)
    page.port("opin", *vref, "VREF")
    page.port("opin", *ready, "READY")
    page.port("iopin", *VSS_PORT, "VSS", right=True)

    # label the supply ports
    sheet = Sheet(page, found)
    sheet.label(VREC_PORT, (VREC_PORT[0] + 60, VREC_PORT[1]), "VREC")
    sheet.label(VSS_PORT, (VSS_PORT[0] + 60, VSS_PORT[1]), "VSS")
    _draw(sheet)
    return page
