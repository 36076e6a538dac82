# ---------------------------------------------------------------------------
# mtncl.py   MTNCL threshold gate with sleep, drawn from its set function
# ---------------------------------------------------------------------------

import itertools
import math
import re

import klayout.db as db
from dataclasses import dataclass, field

from paddock import route, rules, schematic, template
from paddock.cell import RowCell, sites_for
from paddock.gates import A_LICON_Y, AN_LICON_Y, N_TOP, NPC_Y, P_BOTTOM
from paddock.stack import GRID, StackGeometry, nm, strip_box, threshold_gap

OVER = rules.LI_AROUND_LICON

SUPPLY_N = "VGND"
SUPPLY_P = "VPWR"
SLEEP = "SLEEP"

CONTACTED = round(2 * rules.LICON_TO_GATE + rules.LICON, 4)
END = round(rules.LICON_IN_DIFF + rules.LICON + rules.LICON_TO_GATE, 4)
BREAK = round(2 * END + rules.DIFF_SPACE, 4)

SET_MODELS = {"nfet_01v8_lvt"}
SLEEP_N_MODELS = {"nfet_01v8"}
HOLD_MODELS = {"pfet_01v8_hvt"}
OUTPUT_P_MODELS = {"pfet_01v8_lvt"}
LOGIC_LEAST_L = 0.35


class GateError(ValueError):
    pass


# ---------------------------------------------------------------- set function
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name is None and symbol is None:
            continue
        found.append((name or symbol, match.start(1) if name else match.start(2)))
    return found


def parse(text, pins):
    """Tree of a series-parallel expression over the named pins.

    A leaf is ("pin", name); an inner node is ("and", children) or ("or", children)."""
    if not text or not text.strip():
        raise GateError("the set function is empty")
    items = tokens(text)
    position = [0]

    def garbled(why):
        index = position[0]
        where = items[index][1] if index < len(items) else len(text)
        return GateError("the set function %r is not a series-parallel expression: %s at character %d"
                         % (text, why, where + 1))

    def peek():
        return items[position[0]][0] if position[0] < len(items) else None

    def take():
        position[0] += 1
        return items[position[0] - 1][0]

    def operand():
        word = peek()
        if word is None:
            raise garbled("an operand is missing")
        if word == "(":
            take()
            inner = either()
            if peek() != ")":
                raise garbled("')' is missing")
            take()
            return inner
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word):
            raise garbled("%r is no pin" % word)
        take()
        if word not in pins:
            raise GateError("the set function names %s, which is not an input of the schematic (%s)"
                            % (word, ", ".join(pins)))
        return ("pin", word)

    def both():
        found = [operand()]
        while peek() == "&":
            take()
            found.append(operand())
        return flat("and", found)

    def either():
        found = [both()]
        while peek() == "|":
            take()
            found.append(both())
        return flat("or", found)

    tree = either()
    if position[0] != len(items):
        raise garbled("%r is not expected" % items[position[0]][0])
    return tree


def flat(kind, children):
    if len(children) == 1:
        return children[0]
    merged = []
    for child in children:
        merged.extend(child[1] if child[0] == kind else [child])
    return (kind, tuple(merged))


def canonical(tree):
    """Tree with its operands sorted, so that equal networks compare equal."""
    if tree[0] == "pin":
        return tree
    children = sorted((canonical(child) for child in tree[1]), key=text)
    return (tree[0], tuple(children))


def text(tree, outer=None):
    if tree[0] == "pin":
        return tree[1]
    joined = ("&" if tree[0] == "and" else "|").join(text(child, tree[0]) for child in tree[1])
    return "(%s)" % joined if outer == "and" and tree[0] == "or" else joined


def dual(tree):
    if tree[0] == "pin":
        return tree
    return ("or" if tree[0] == "and" else "and", tuple(dual(child) for child in tree[1]))


def literals(tree):
    if tree[0] == "pin":
        return [tree[1]]
    return [name for child in tree[1] for name in literals(child)]


# ---------------------------------------------------------------- networks in the schematic
def reduce(devices, start, stop, fixed):
    """Series-parallel tree of the devices between two nets, or a one-line reason why not.

    fixed holds the nets that an inner node of the network may not be."""
    edges = [(device.drain, device.source, ("pin", device.gate)) for device in devices]
    for device in devices:
        for net in (device.drain, device.source):
            if net in fixed and net not in (start, stop):
                return None, "%s reaches %s, outside the network from %s to %s" % (device.name, net, start, stop)
    while True:
        changed = False

        # parallel pairs
        for i, j in itertools.combinations(range(len(edges)), 2):
            if {edges[i][0], edges[i][1]} == {edges[j][0], edges[j][1]}:
                merged = (edges[i][0], edges[i][1], flat("or", [edges[i][2], edges[j][2]]))
                edges = [edge for k, edge in enumerate(edges) if k not in (i, j)] + [merged]
                changed = True
                break
        if changed:
            continue

        # series pairs through an inner node of degree two
        nets = {net for edge in edges for net in edge[:2]} - {start, stop}
        for net in sorted(nets):
            touching = [k for k, edge in enumerate(edges) if net in edge[:2]]
            if len(touching) != 2:
                continue
            first, second = (edges[k] for k in touching)
            ends = [first[0] if first[1] == net else first[1], second[0] if second[1] == net else second[1]]
            if ends[0] == ends[1]:
                continue
            # the operand on the start side comes first
            near_start = 0 if ends[0] == start or ends[1] == stop else 1
            order = [first[2], second[2]] if near_start == 0 else [second[2], first[2]]
            merged = (ends[0], ends[1], flat("and", order))
            edges = [edge for k, edge in enumerate(edges) if k not in touching] + [merged]
            changed = True
            break
        if not changed:
            break

    if len(edges) == 1 and {edges[0][0], edges[0][1]} == {start, stop}:
        return edges[0][2], None
    if not edges:
        return None, "no device joins %s to %s" % (start, stop)
    return None, "the devices between %s and %s do not reduce to one series-parallel network" % (start, stop)


@dataclass
class Roles:
    """Schematic devices of a threshold gate by role, and the nets between them."""
    set_n: list
    hold_p: list
    sleep_n: object
    pull_up: object
    inverter_n: object
    inverter_p: object
    output_n: object
    output_p: object
    header: object
    nets: dict = field(default_factory=dict)


def model_name(device):
    return device.model[len(schematic.KIT_PREFIX):] if device.model.startswith(schematic.KIT_PREFIX) else device.model


def one(found, what):
    if not found:
        raise GateError("no %s" % what)
    if len(found) > 1:
        raise GateError("%s are each a %s, one is wanted" % (" and ".join(sorted(d.name for d in found)), what))
    return found[0]


def identify(devices, ports, inputs, output, function):
    """Devices by role, found from the nets they join. Raises GateError naming what differs."""
    kinds = {name: schematic.model(device).kind for name, device in devices.items()}
    nfets = [device for device in devices.values() if kinds[device.name] == "nfet"]
    pfets = [device for device in devices.values() if kinds[device.name] == "pfet"]

    def joins(device, *nets):
        return {device.drain, device.source} == set(nets)

    def other(device, net):
        return device.source if device.drain == net else device.drain

    for net in (SLEEP, output, SUPPLY_N, SUPPLY_P):
        if net not in ports:
            raise GateError("the schematic has no port %s" % net)

    inverter_n = one([d for d in nfets if d.gate == SLEEP and SUPPLY_N in (d.drain, d.source)],
                     "nfet gated by SLEEP from VGND (the SLEEP inverter's)")
    sb = other(inverter_n, SUPPLY_N)
    inverter_p = one([d for d in pfets if d.gate == SLEEP and joins(d, SUPPLY_P, sb)],
                     "pfet gated by SLEEP from VPWR to %s (the SLEEP inverter's)" % sb)
    header = one([d for d in pfets if d.gate == SLEEP and d is not inverter_p and SUPPLY_P in (d.drain, d.source)],
                 "pfet gated by SLEEP from VPWR (the output header)")
    h = other(header, SUPPLY_P)
    output_n = one([d for d in nfets if joins(d, output, SUPPLY_N)], "nfet from %s to VGND (the output nfet)" % output)
    z = output_n.gate
    output_p = one([d for d in pfets if joins(d, output, h)], "pfet from %s to %s (the output pfet under the header)"
                   % (output, h))
    if output_p.gate != z:
        raise GateError("the output pfet %s is gated by %s and the output nfet %s by %s"
                        % (output_p.name, output_p.gate, output_n.name, z))
    sleep_n = one([d for d in nfets if d.gate == sb and SUPPLY_N in (d.drain, d.source)],
                  "nfet gated by %s from VGND (the sleep nfet)" % sb)
    m = other(sleep_n, SUPPLY_N)
    pull_up = one([d for d in pfets if d.gate == sb and joins(d, SUPPLY_P, z)],
                  "pfet gated by %s from VPWR to %s (the sleep pull-up)" % (sb, z))

    fixed = {d.name for d in (inverter_n, inverter_p, header, output_n, output_p, sleep_n, pull_up)}
    set_n = [d for d in nfets if d.name not in fixed]
    hold_p = [d for d in pfets if d.name not in fixed]
    taken = {SLEEP, output, SUPPLY_N, SUPPLY_P, sb, h, z, m}
    for device in set_n + hold_p:
        if device.gate not in inputs:
            raise GateError("%s is gated by %s, which is no data input" % (device.name, device.gate))

    # ---------------------------------------------------------- networks against the function
    want_n = canonical(function)
    want_p = canonical(dual(function))
    found_n, why = reduce(set_n, z, m, taken)
    if why:
        raise GateError("the set network %s" % why if why.startswith("does") else "set network: %s" % why)
    found_p, why = reduce(hold_p, SUPPLY_P, z, taken)
    if why:
        raise GateError("hold-0 network: %s" % why)
    if canonical(found_n) != want_n:
        raise GateError("the set network between %s and %s is %s, the function is %s"
                        % (z, m, text(canonical(found_n)), text(want_n)))
    if canonical(found_p) != want_p:
        raise GateError("the hold-0 network between VPWR and %s is %s, the dual of the function is %s"
                        % (z, text(canonical(found_p)), text(want_p)))

    # ---------------------------------------------------------- models of each role
    checks = [(set_n, SET_MODELS, "set network"), ([output_n], SET_MODELS, "output inverter"),
              ([sleep_n, inverter_n], SLEEP_N_MODELS, "sleep nfets"),
              (hold_p + [pull_up, inverter_p, header], HOLD_MODELS, "hold-0 and sleep pfets"),
              ([output_p], OUTPUT_P_MODELS, "output inverter")]
    for group, models, role in checks:
        for device in group:
            if model_name(device) not in models:
                raise GateError("%s of the %s is a %s, not %s" % (device.name, role, model_name(device),
                                                                  " or ".join(sorted(models))))
    for device in set_n + [output_n, output_p]:
        if device.l < LOGIC_LEAST_L - 1e-9:
            raise GateError("%s of the logic has l = %g um, under %g um" % (device.name, device.l, LOGIC_LEAST_L))

    roles = Roles(set_n, hold_p, sleep_n, pull_up, inverter_n, inverter_p, output_n, output_p, header)
    roles.nets = {"Z": z, "SB": sb, "h": h, "m": m, "X": output}
    return roles


# ---------------------------------------------------------------- columns of the gate strips
@dataclass(frozen=True)
class Column:
    gate: str
    n: object
    p: object


@dataclass
class Order:
    """Gate columns left to right, with the nets on either side of each
    column's nfet and pfet. breaks_n[i] is True where the n diffusion breaks
    before column i, and likewise on the p side (never at 0)."""
    columns: list
    pairs_n: list
    pairs_p: list
    breaks_n: list
    breaks_p: list
    pitch: float = 0.0

    def pairs(self, side):
        return self.pairs_n if side == "n" else self.pairs_p

    def breaks(self, side):
        return self.breaks_n if side == "n" else self.breaks_p

    def segments(self, side):
        """(first column, last column) of each diffusion strip on one side."""
        breaks = self.breaks(side)
        starts = [0] + [index for index in range(1, len(self.columns)) if breaks[index]]
        ends = starts[1:] + [len(self.columns)]
        return [(start, end - 1) for start, end in zip(starts, ends)]

    def describe(self):
        text = []
        for side in ("n", "p"):
            words = []
            for index, (column, (left, right)) in enumerate(zip(self.columns, self.pairs(side))):
                if index == 0 or self.breaks(side)[index]:
                    if index:
                        words.append("|")
                    words.append(left)
                words.append("[%s]" % column.gate)
                words.append(right)
            text.append(side + ": " + " ".join(words))
        return "; ".join(text)


def columns_of(roles):
    """Every way of pairing the gate block's nfets and pfets by gate net."""
    n_side = roles.set_n + [roles.sleep_n, roles.inverter_n]
    p_side = roles.hold_p + [roles.pull_up, roles.inverter_p]
    groups = {}
    for device in n_side:
        groups.setdefault(device.gate, [[], []])[0].append(device)
    for device in p_side:
        groups.setdefault(device.gate, [[], []])[1].append(device)
    for gate, (ns, ps) in sorted(groups.items()):
        if len(ns) != len(ps):
            raise GateError("%d nfets and %d pfets are gated by %s, so they can't share columns"
                            % (len(ns), len(ps), gate))
    choices = []
    for gate, (ns, ps) in sorted(groups.items()):
        choices.append([[Column(gate, n, p) for n, p in zip(ns, perm)] for perm in itertools.permutations(ps)])
    for combination in itertools.product(*choices):
        yield [column for group in combination for column in group]


def needs_contact(net, names, devices, ports):
    """A node on net between the named devices needs a contact unless nothing else reaches the net."""
    if net in ports or net in (SUPPLY_N, SUPPLY_P):
        return True
    return any(net in (d.drain, d.gate, d.source) for d in devices.values() if d.name not in names)


def side_gap(left, right, contacted, broken):
    vt = threshold_gap(schematic.model(left).threshold or "", schematic.model(right).threshold or "")
    if broken:
        return max(BREAK, vt)
    return max(CONTACTED if contacted else rules.POLY_SPACE, vt)


def orders(roles, devices, ports):
    """Gate column orders with the fewest diffusion breaks, narrowest first.

    Each side follows an Euler path over its devices where one exists. A
    break is taken only where the next device shares no net with the
    strip's end or differs from it in width."""
    found = []
    best = [None]
    for columns in columns_of(roles):
        count = len(columns)

        def options(device, pairs, previous):
            a, b = device.drain, device.source
            if not pairs:
                return [((a, b), False), ((b, a), False)]
            end = pairs[-1][1]
            if end in (a, b) and abs(previous.w - device.w) < 1e-9:
                return [((end, b if a == end else a), False)]
            return [((a, b), True), ((b, a), True)]

        def walk(used, sequence, pairs_n, pairs_p, breaks_n, breaks_p, broken):
            if best[0] is not None and broken > best[0]:
                return
            if len(sequence) == count:
                if best[0] is None or broken < best[0]:
                    best[0] = broken
                    del found[:]
                found.append(Order(list(sequence), list(pairs_n), list(pairs_p), list(breaks_n), list(breaks_p)))
                return
            for index in range(count):
                if index in used:
                    continue
                column = columns[index]
                previous = sequence[-1] if sequence else None
                for pair_n, broke_n in options(column.n, pairs_n, previous.n if previous else None):
                    for pair_p, broke_p in options(column.p, pairs_p, previous.p if previous else None):
                        walk(used | {index}, sequence + [column], pairs_n + [pair_n], pairs_p + [pair_p],
                             breaks_n + [broke_n], breaks_p + [broke_p], broken + broke_n + broke_p)

        walk(frozenset(), [], [], [], [], [], 0)

    least = min(sum(o.breaks_n) + sum(o.breaks_p) for o in found)
    results = [o for o in found if sum(o.breaks_n) + sum(o.breaks_p) == least]
    for order in results:
        order.pitch = pitch(order, devices, ports)
    results.sort(key=lambda o: o.pitch)
    unique, seen = [], set()
    for order in results:
        key = order.describe()
        if key not in seen:
            seen.add(key)
            unique.append(order)
    return unique


def contacted(order, side, index, devices, ports):
    """True where the node left of column index needs a contact."""
    pairs = order.pairs(side)
    breaks = order.breaks(side)
    if index == 0 or breaks[index]:
        return True
    names = {getattr(order.columns[index - 1], side).name, getattr(order.columns[index], side).name}
    return needs_contact(pairs[index][0], names, devices, ports)


def pitch(order, devices, ports):
    """Sum of the gate-to-gate gaps, the part of the width that the order sets."""
    return round(sum(column_gap(order, index, devices, ports) for index in range(1, len(order.columns))), 4)


def column_gap(order, index, devices, ports):
    """Least gap between the gates of columns index - 1 and index."""
    gaps = []
    for side in ("n", "p"):
        left = getattr(order.columns[index - 1], side)
        right = getattr(order.columns[index], side)
        gaps.append(side_gap(left, right, contacted(order, side, index, devices, ports), order.breaks(side)[index]))
    return max(gaps)


# ---------------------------------------------------------------- layout
ROWS = {"L": AN_LICON_Y, "U": A_LICON_Y}
HEADER_BAR = (round(P_BOTTOM - rules.POLY_TO_DIFF - rules.POLY_WIDTH, 4), round(P_BOTTOM - rules.POLY_TO_DIFF, 4))
ORDERS_TRIED = 4
PROMOTIONS = 6
EXTRAS = tuple(round(0.08 * step, 2) for step in range(6))
SPREADS = (0.0, 0.1, 0.2, 0.3)


@dataclass
class Strip:
    kind: str
    devices: list
    contacts: list
    x: float
    y: float
    gaps: list
    nets: list
    geometry: object
    widest: float = None

    def strip(self, node):
        low, high = self.geometry.contact_span()
        return strip_box(round(self.x + self.geometry.nodes[node], 4), self.y + low, self.y + high, 1)

    @property
    def right(self):
        return round(self.x + self.geometry.width, 4)

    @property
    def top(self):
        return round(self.y + self.geometry.w, 4)

    def gate(self, index):
        left, right = self.geometry.gates[index]
        return round(self.x + left, 4), round(self.x + right, 4)


def box_nm(x1, y1, x2, y2):
    return (nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class ThresholdGate(RowCell):
    """An MTNCL threshold gate with sleep. A subclass names NAME, PINS,
    FUNCTIONS and SET, the set function as an expression of its inputs.
    SPREAD is the least gap in um added between gate columns, for a gate
    whose nets need room to pass; the search widens it in SPREADS steps."""

    SET = None
    OUTPUT = "X"
    SPREAD = 0.0

    def draw(self):
        inputs = [pin for pin, kind in self.PINS.items() if kind == "INPUT" and pin != SLEEP]
        missing = [pin for pin in list(self.PINS) if pin not in self.ports]
        if missing:
            raise GateError("the schematic has no port %s" % ", ".join(missing))
        function = parse(self.SET, inputs)
        roles = identify(self.devices, self.ports, inputs, self.OUTPUT, function)
        candidates = orders(roles, self.devices, self.ports)
        reasons = []
        spreads = [spread for spread in SPREADS if spread >= self.SPREAD - 1e-9]
        for spread in spreads:
            for order in candidates[:ORDERS_TRIED]:
                for extra in EXTRAS:
                    try:
                        found = self.plan(roles, order, extra, spread)
                    except route.RouteError as error:
                        reasons.append(str(error))
                        continue
                    self.render(*found)
                    self.order = order
                    return
        raise GateError("no routing found over %d column orders and column spreads of %s um, the last because %s"
                        % (min(len(candidates), ORDERS_TRIED), " to ".join("%g" % s for s in (spreads[0], spreads[-1])),
                           reasons[-1] if reasons else "none was tried"))

    # ------------------------------------------------------------ placement
    def strips(self, roles, order, extra, spread=0.0):
        output_n, output_p, header = roles.output_n, roles.output_p, roles.header
        if abs(output_n.l - output_p.l) > 1e-9:
            raise GateError("the output nfet and pfet differ in length")
        x_out = rules.DIFF_TO_CELL_EDGE

        # ---------------------------------------------------------- output strips
        widest = output_p.w
        count, finger = self.fingers(header.name, widest)
        if abs(finger - output_p.w) > 1e-9:
            raise GateError("the header %s folds into %d fingers of %g um, not the output pfet's %g um"
                            % (header.name, count, finger, output_p.w))
        n_out = Strip("nfet", [output_n.name], [1, 1], x_out, round(N_TOP - output_n.w, 4), [],
                      [self.OUTPUT, SUPPLY_N], StackGeometry([output_n.l], [1, 1], output_n.w,
                                                             thresholds=[threshold(output_n)]))
        h = roles.nets["h"]
        p_nets = [self.OUTPUT, h] + [SUPPLY_P if index % 2 == 0 else h for index in range(count)]
        p_contacts = [1, 1 if count > 1 else 0] + [1] * count
        p_out = Strip("pfet", [output_p.name, header.name], [1, p_contacts[1], 1], x_out, P_BOTTOM, [], p_nets,
                      StackGeometry([output_p.l] + [header.l] * count, p_contacts, widest,
                                    thresholds=[threshold(output_p)] + [threshold(header)] * count), widest)

        # ---------------------------------------------------------- gate columns
        first = order.columns[0]
        start = max(n_out.right + rules.DIFF_SPACE + END, p_out.right + rules.DIFF_SPACE + END,
                    n_out.gate(0)[1] + threshold_gap(threshold(output_n), threshold(first.n)),
                    p_out.gate(len(p_out.geometry.gates) - 1)[1] + threshold_gap(threshold(header), threshold(first.p)))
        start = snap_up(start + extra)
        lefts = [start]
        for index in range(1, len(order.columns)):
            previous = order.columns[index - 1]
            lefts.append(round(lefts[-1] + previous.n.l + column_gap(order, index, self.devices, self.ports) + spread,
                               4))
        for column in order.columns:
            if abs(column.n.l - column.p.l) > 1e-9:
                raise GateError("%s and %s share a column but differ in length" % (column.n.name, column.p.name))

        strips = [n_out, p_out]
        for side, kind in (("n", "nfet"), ("p", "pfet")):
            pairs = order.pairs(side)
            for first_index, last_index in order.segments(side):
                devices = [getattr(order.columns[i], side) for i in range(first_index, last_index + 1)]
                w = devices[0].w
                contacts = [1] + [1 if contacted(order, side, i, self.devices, self.ports) else 0
                                  for i in range(first_index + 1, last_index + 1)] + [1]
                gaps = [round(lefts[i] - lefts[i - 1] - order.columns[i - 1].n.l, 4)
                        for i in range(first_index + 1, last_index + 1)]
                nets = [pairs[first_index][0]] + [pairs[i][1] for i in range(first_index, last_index + 1)]
                x = round(lefts[first_index] - END, 4)
                y = round(N_TOP - w, 4) if side == "n" else P_BOTTOM
                geometry = StackGeometry([d.l for d in devices], contacts, w, gaps or None,
                                         [threshold(d) for d in devices])
                strips.append(Strip(kind, [d.name for d in devices], contacts, x, y, gaps, nets, geometry))
        return strips, lefts

    # ------------------------------------------------------------ plan of one order
    def plan(self, roles, order, extra, spread=0.0):
        strips, lefts = self.strips(roles, order, extra, spread)
        n_out, p_out = strips[0], strips[1]
        width = sites_for(max(strip.right for strip in strips) + rules.DIFF_TO_CELL_EDGE) * template.SITE_WIDTH
        height = template.ROW_HEIGHT
        plan = route.Plan()
        nets = {}

        def terminal_list(net):
            return nets.setdefault(net, [])

        # ---------------------------------------------------------- rails and contact strips
        for net, rail in ((SUPPLY_N, template.VGND_RAIL), (SUPPLY_P, template.VPWR_RAIL)):
            middle = sum(rail) / 2
            plan.add("li", net, box_nm(0, middle - rules.LI_WIDTH / 2, width, middle + rules.LI_WIDTH / 2))
            for site in range(int(round(width / template.SITE_WIDTH))):
                x = template.track(template.LI1_X, site)
                plan.add("mcon", net, box_nm(x - rules.MCON / 2, middle - rules.MCON / 2,
                                             x + rules.MCON / 2, middle + rules.MCON / 2))
            plan.add("met1", net, box_nm(0, rail[0], width, rail[1]))
        risers = []
        for strip in strips:
            for node, net in enumerate(strip.nets):
                if not strip.geometry.contacts[node]:
                    continue
                rect = strip.strip(node)
                plan.add("li", net, box_nm(*rect))
                if net == SUPPLY_N:
                    risers.append((net, box_nm(rect[0], 0, rect[2], rect[1])))
                elif net == SUPPLY_P:
                    risers.append((net, box_nm(rect[0], rect[3], rect[2], height)))
                else:
                    terminal_list(net).append(route.Terminal("node", [route.Option([box_nm(*rect)])], fixed=True))
        # The template and the stacks draw these, so render() leaves them out.
        self.drawn = {(layer, rect) for layer in ("li", "met1", "mcon")
                      for rects in getattr(plan, layer).values() for rect in rects}
        for net, rect in risers:
            plan.add("li", net, rect)

        # ---------------------------------------------------------- poly of every column
        n_strips = [s for s in strips[2:] if s.kind == "nfet"]
        p_strips = [s for s in strips[2:] if s.kind == "pfet"]
        fixed_poly, columns = [], []
        out_gate = n_out.gate(0)
        out_poly = [box_nm(out_gate[0], n_out.y - rules.POLY_PAST_DIFF, out_gate[1], p_out.top + rules.POLY_PAST_DIFF)]
        columns.append((roles.nets["Z"], "output", out_gate, out_poly, ("L", "U")))
        for index, column in enumerate(order.columns):
            gate = (lefts[index], round(lefts[index] + column.n.l, 4))
            bottom = min(s.y for s in n_strips) - rules.POLY_PAST_DIFF
            top = max(s.top for s in p_strips) + rules.POLY_PAST_DIFF
            columns.append((column.gate, "column %d" % index, gate, [box_nm(gate[0], bottom, gate[1], top)], ("L", "U")))
        fingers = [p_out.gate(i) for i in range(1, len(p_out.geometry.gates))]
        header_poly = [box_nm(left, HEADER_BAR[0], right, p_out.top + rules.POLY_PAST_DIFF) for left, right in fingers]
        if len(fingers) > 1:
            header_poly.append(box_nm(fingers[0][0], HEADER_BAR[0], fingers[-1][1], HEADER_BAR[1]))
        for gate, name, span, poly, rows in columns:
            fixed_poly.extend(poly)
        fixed_poly.extend(header_poly)

        # The SLEEP inverter's column next to the header takes the header's
        # poly bar, which passes under the SB riser between them.
        joined = order.columns[0].gate == SLEEP
        if joined:
            bar = box_nm(fingers[0][0], HEADER_BAR[0], lefts[0] + order.columns[0].n.l, HEADER_BAR[1])
            header_poly.append(bar)
            fixed_poly.append(bar)
        for gate, name, span, poly, rows in columns:
            if joined and name == "column 0":
                continue
            options = contact_options([span], rows, poly)
            terminal_list(gate).append(route.Terminal(name, options))
        header_options = contact_options(fingers, ("L", "U"), header_poly, stub=HEADER_BAR[0])
        if joined:
            header_options += contact_options([columns[1][2]], ("L", "U"), header_poly + columns[1][3])
        terminal_list(SLEEP).append(route.Terminal("header", header_options))

        # ---------------------------------------------------------- h over the header on met1
        # The header's fingers leave h on both sides of a VPWR node, whose
        # strip runs up to the rail. The channel below is needed by Z and
        # SLEEP, so h is joined on met1 over the strip.
        h = roles.nets["h"]
        h_nodes = [round(p_out.x + p_out.geometry.nodes[i], 4) for i, net in enumerate(p_out.nets)
                   if net == h and p_out.geometry.contacts[i]]
        if len(h_nodes) > 1:
            y = template.track(template.MET1_Y, 6)
            for x in h_nodes:
                plan.add("mcon", h, box_nm(x - rules.MCON / 2, y - rules.MCON / 2, x + rules.MCON / 2, y + rules.MCON / 2))
                plan.add("met1", h, box_nm(x - route.PAD_HALF / 1000, y - route.PAD_HALF / 1000,
                                           x + route.PAD_HALF / 1000, y + route.PAD_HALF / 1000))
            plan.add("met1", h, box_nm(min(h_nodes), y - 0.07, max(h_nodes), y + 0.07))
            nets.pop(h, None)

        # ---------------------------------------------------------- pins
        pins = {}
        tracks = [template.track(template.LI1_X, k) for k in range(int(round(width / template.SITE_WIDTH)))]
        met1_ys = [template.track(template.MET1_Y, k) for k in range(1, 8)]
        for pin in self.PINS:
            options = []
            for x in tracks:
                for low, high in zip(met1_ys, met1_ys[1:]):
                    rect = box_nm(x - rules.LI_WIDTH / 2, low - rules.MCON / 2, x + rules.LI_WIDTH / 2,
                                  high + rules.MCON / 2)
                    options.append(route.Option([rect], pin=rect))
            for left, right in zip(tracks, tracks[2:]):
                for y in met1_ys:
                    rect = box_nm(left - rules.MCON / 2, y - rules.LI_WIDTH / 2, right + rules.MCON / 2,
                                  y + rules.LI_WIDTH / 2)
                    options.append(route.Option([rect], pin=rect))
            pins[pin] = route.Terminal("pin", options)

        # ---------------------------------------------------------- routing grid
        xs, ys = set(), set()
        for net, rects in plan.li.items():
            for rect in rects:
                xs.update((rect[0] - route.LI_SPACE - route.LI_HALF, rect[2] + route.LI_SPACE + route.LI_HALF,
                           (rect[0] + rect[2]) // 2))
                ys.update((rect[1] - route.LI_SPACE - route.LI_HALF, rect[3] + route.LI_SPACE + route.LI_HALF))
        for terminals in nets.values():
            for terminal in terminals:
                for option in terminal.options:
                    for rect in option.li:
                        xs.add((rect[0] + rect[2]) // 2)
                        ys.add((rect[1] + rect[3]) // 2)
        for rect in fixed_poly:
            xs.update((rect[0], rect[2], (rect[0] + rect[2]) // 2))
        xs.update(nm(x) for x in tracks)
        ys.update(nm(y) for y in met1_ys)
        for row in ROWS.values():
            ys.add(nm(row + rules.LICON / 2))
        router = route.Router(nm(width), xs, ys, fixed_poly, [nm(y) for y in met1_ys])

        # ---------------------------------------------------------- nets
        work = []
        for net, terminals in nets.items():
            pin = pins.get(net)
            if len(terminals) + (1 if pin else 0) < 2:
                continue
            work.append(route.Net(net, terminals, pin))
        for pin in self.PINS:
            if pin not in nets:
                raise GateError("pin %s reaches no device" % pin)
        reasons = []
        for jumpers in (False, True):
            router.met1 = jumpers
            ranked = ranked_nets(work, roles)
            for _ in range(PROMOTIONS):
                attempt = plan.copy()
                router.forget()
                router.kept_pads, router.kept_mcons = [], []
                failed = None
                try:
                    for stage in ("nodes", "rest"):
                        for index, net in enumerate(ranked):
                            failed = net
                            later = ranked[index + 1:] if stage == "rest" else ranked
                            router.hold(attempt, [(other.name, terminal) for other in later if other is not net
                                                  for terminal in other.terminals if not terminal.fixed])
                            router.route(attempt, net, stage)
                    failed = None
                    check_plan(attempt, self.PINS, nm(width), met1_ys, tracks, fixed_poly)
                except route.RouteError as error:
                    reasons.append(str(error))
                    if failed is None:
                        break
                    ranked = [failed] + [net for net in ranked if net is not failed]
                    continue
                return strips, lefts, attempt, width, fixed_poly, header_poly, columns, fingers
        raise route.RouteError(reasons[-1] if reasons else "no net to route")

    # ------------------------------------------------------------ drawing
    def render(self, strips, lefts, plan, width, fixed_poly, header_poly, columns, fingers):
        self.template(width)
        placed = []
        for strip in strips:
            first = strip.nets[0]
            stacked = self.stack(strip.kind, strip.devices, strip.contacts, strip.x, strip.y,
                                 gaps=strip.gaps or None, li_ends=[1] * len(strip.contacts), widest=strip.widest,
                                 first=first)
            if [round(v, 4) for v in stacked.nodes] != [round(strip.x + v, 4) for v in strip.geometry.nodes]:
                raise GateError("the %s strip at x %.3f is off its plan" % (strip.kind, strip.x))
            placed.append(stacked)

        # ---------------------------------------------------------- channel poly
        for gate, name, span, poly, rows in columns:
            bottoms = [s for s in placed if s.geometry.w and s.bottom < N_TOP + 1e-9 and s.left <= span[0] <= s.right]
            tops = [s for s in placed if s.bottom >= P_BOTTOM - 1e-9 and s.left <= span[0] <= s.right]
            self.box("poly.drawing", span[0], max(s.top for s in bottoms), span[1], min(s.bottom for s in tops))
        for rect in header_poly:
            self.box("poly.drawing", *(value / 1000 for value in rect))

        # ---------------------------------------------------------- routed shapes
        for layer, name in (("li", "li1.drawing"), ("met1", "met1.drawing"), ("mcon", "mcon.drawing"),
                            ("poly", "poly.drawing"), ("licon", "licon1.drawing")):
            for net, rects in getattr(plan, layer).items():
                for rect in rects:
                    if (layer, rect) not in self.drawn:
                        self.box(name, *(value / 1000 for value in rect))
        for net, rects in plan.pins.items():
            rect = [value / 1000 for value in rects[0]]
            self.pin(net, *rect)
        self.box("npc.drawing", 0, NPC_Y[0], width, NPC_Y[1])


def threshold(device):
    return schematic.model(device).threshold or ""


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def contact_options(gates, rows, column_poly, stub=None):
    """Poly contacts in the channel rows on any of the gates, with their li1 pads.

    Gates that end above the channel at stub are drawn down to the contact."""
    options = []
    for left, right in gates:
        middle = (left + right) / 2
        spots = {round(middle - rules.LICON / 2, 4)}
        if right - left >= rules.LICON + 2 * rules.POLY_AROUND_LICON - 1e-9:
            spots.add(round(left + rules.POLY_AROUND_LICON, 4))
            spots.add(round(right - rules.POLY_AROUND_LICON - rules.LICON, 4))
        for row in rows:
            y = ROWS[row]
            for x in sorted(spots):
                licon = box_nm(x, y, x + rules.LICON, y + rules.LICON)
                pad_left = min(x - rules.POLY_AROUND_LICON, left)
                pad_right = max(x + rules.LICON + rules.POLY_AROUND_LICON, right)
                poly = [box_nm(pad_left, y - rules.POLY_AROUND_LICON_END, pad_right,
                               y + rules.LICON + rules.POLY_AROUND_LICON_END)]
                if stub is not None and y + rules.LICON + rules.POLY_AROUND_LICON_END < stub:
                    poly.append(box_nm(left, y, right, stub))
                for li in (box_nm(x - OVER, y, x + rules.LICON + OVER, y + rules.LICON),
                           box_nm(x, y - OVER, x + rules.LICON, y + rules.LICON + OVER)):
                    option = route.Option([li], poly, [licon])
                    option.column = column_poly
                    options.append(option)
    return options


def ranked_nets(work, roles):
    """Nets in the order to route them first: the output, then the long nets, then the rest."""
    rank = {roles.nets["X"]: 0, roles.nets["SB"]: 1, roles.nets["Z"]: 2, roles.nets["h"]: 3, SLEEP: 4}
    return sorted(work, key=lambda net: (rank.get(net.name, 5), -len(net.terminals), net.name))


SELF_CHECKS = (("li", rules.LI_WIDTH, rules.LI_SPACE), ("poly", rules.POLY_WIDTH, rules.POLY_SPACE),
               ("met1", 0.14, rules.MET1_SPACE), ("mcon", rules.MCON, rules.MCON_SPACE))


def check_plan(plan, pins, width, met1_ys, tracks, fixed_poly=()):
    """Shorts between nets, widths and spaces of the routed layers, and at least two access points on every pin."""
    for layer in ("li", "met1", "mcon", "poly", "licon"):
        shapes = getattr(plan, layer)
        names = sorted(shapes)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                for a in shapes[first]:
                    for b in shapes[second]:
                        if route.apart(a, b, 1) is None:
                            raise route.RouteError("nets %s and %s touch on %s at (%.3f, %.3f)" % (
                                first, second, layer, max(a[0], b[0]) / 1000, max(a[1], b[1]) / 1000))

    for layer, least, space in SELF_CHECKS:
        region = db.Region()
        for rects in getattr(plan, layer).values():
            for rect in rects:
                region.insert(db.Box(*rect))
        if layer == "poly":
            for rect in fixed_poly:
                region.insert(db.Box(*rect))
        region.merge()
        found = list(region.width_check(nm(least)).each()) + list(region.space_check(nm(space)).each())
        if found:
            first = found[0].bbox().center()
            raise route.RouteError("%d %s width or space findings in the routed plan, the first at (%.3f, %.3f)"
                                   % (len(found), layer, first.x / 1000, first.y / 1000))

    met1 = [rect for rects in plan.met1.values() for rect in rects]
    mcons = [rect for rects in plan.mcon.values() for rect in rects]
    for pin in pins:
        rects = plan.pins.get(pin)
        if not rects:
            raise route.RouteError("pin %s was not placed" % pin)
        count = 0
        li = plan.of("li", pin)
        for x in tracks:
            for y in met1_ys:
                point = (nm(x), nm(y))
                mcon = (point[0] - route.MCON_HALF, point[1] - route.MCON_HALF,
                        point[0] + route.MCON_HALF, point[1] + route.MCON_HALF)
                if not any(r[0] <= mcon[0] and r[1] <= mcon[1] and r[2] >= mcon[2] and r[3] >= mcon[3] for r in li):
                    continue
                pad = (point[0] - route.PAD_HALF, point[1] - route.PAD_HALF,
                       point[0] + route.PAD_HALF, point[1] + route.PAD_HALF)
                if pad[0] < 70 or pad[2] > width - 70:
                    continue
                if not route.clear(pad, [], met1, route.MET1_SPACE) or not route.clear(mcon, [], mcons, route.MCON_SPACE):
                    continue
                count += 1
        if count < 2:
            raise route.RouteError("pin %s has %d access points" % (pin, count))
