# ---------------------------------------------------------------------------
# route.py   li1 router with met1 jumpers for the generated cells
# ---------------------------------------------------------------------------

import heapq
import itertools

from paddock import rules, template
from paddock.stack import nm

LI = 0
MET1 = 1

LI_HALF = nm(rules.LI_WIDTH) // 2
LI_SPACE = nm(rules.LI_SPACE)
MET1_HALF = 70
MET1_SPACE = nm(rules.MET1_SPACE)
PAD_HALF = nm(rules.MCON / 2 + rules.MET1_AROUND_MCON)
MCON_HALF = nm(rules.MCON) // 2
MCON_SPACE = nm(rules.MCON_SPACE)
POLY_SPACE = nm(rules.POLY_SPACE)

BEND = 300
RESEARCHES = 8
TAKEN = 150
VIA = 6000
MET1_LENGTH = 4
PIN_POINTS = 2


class RouteError(Exception):
    pass


def apart(a, b, space):
    """True where two rectangles touch or overlap, or keep space on one axis."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx <= 0 and dy <= 0:
        return None
    return dx >= space or dy >= space


def clear(rect, own, others, space):
    """A new shape may join its own net's shapes or keep space from them, and keeps space from every other."""
    x1, y1, x2, y2 = rect[0] - space, rect[1] - space, rect[2] + space, rect[3] + space
    for other in others:
        if other[0] < x2 and other[2] > x1 and other[1] < y2 and other[3] > y1:
            return False
    for shape in own:
        if apart(rect, shape, space) is False:
            return False
    return True


def nested(a0, a1, b0, b1):
    return (a0 >= b0 and a1 <= b1) or (b0 >= a0 and b1 <= a1)


def skewed(a, b, least):
    """True where two shapes of one net meet corner to corner over less than least,
    which leaves a neck narrower than least between their inner corners."""
    if a[0] > b[2] or b[0] > a[2] or a[1] > b[3] or b[1] > a[3]:
        return False
    if nested(a[0], a[2], b[0], b[2]) or nested(a[1], a[3], b[1], b[3]):
        return False
    return min(a[2], b[2]) - max(a[0], b[0]) < least or min(a[3], b[3]) - max(a[1], b[1]) < least


def alongside(a, b, space):
    """True where a wire runs beside a shape of its own net with a gap under space across it."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    vertical = a[3] - a[1] >= a[2] - a[0]
    horizontal = a[2] - a[0] >= a[3] - a[1]
    if dx > 0 and dy > 0:
        return dx * dx + dy * dy < space * space
    return (vertical and dy < 0 and 0 < dx < space) or (horizontal and dx < 0 and 0 < dy < space)


def inside(point, rect):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def wire(a, b, half):
    return (min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)


class Option:
    """One way to reach a terminal: shapes that it adds, by layer, and where a wire may meet it."""

    def __init__(self, li, poly=(), licon=(), pin=None):
        self.li = li
        self.poly = list(poly)
        self.licon = list(licon)
        self.pin = pin


class Terminal:
    """A terminal is reached through any one of its options. A fixed terminal
    is already drawn and has one option."""

    def __init__(self, name, options, fixed=False):
        self.name = name
        self.options = options
        self.fixed = fixed


class Net:
    def __init__(self, name, terminals, pin=None):
        self.name = name
        self.terminals = terminals
        self.pin = pin


class Plan:
    """Routed shapes of every net, in nm, by layer."""

    def __init__(self):
        self.li = {}
        self.met1 = {}
        self.mcon = {}
        self.poly = {}
        self.licon = {}
        self.pins = {}

    def add(self, layer, net, rect):
        getattr(self, layer).setdefault(net, []).append(rect)

    def of(self, layer, net):
        return getattr(self, layer).get(net, [])

    def others(self, layer, net):
        return [rect for name, rects in getattr(self, layer).items() if name != net for rect in rects]

    def copy(self):
        plan = Plan()
        for layer in ("li", "met1", "mcon", "poly", "licon", "pins"):
            setattr(plan, layer, {name: list(rects) for name, rects in getattr(self, layer).items()})
        return plan


class Router:
    """Routes nets one at a time over a grid of candidate wire positions.

    xs and ys are the candidate centre lines. A net joins its terminals with
    li1 wires where it can, and with met1 between two mcons where it can't."""

    def __init__(self, width, xs, ys, fixed_poly, met1_ys):
        self.width = width
        self.xs = sorted(set(x for x in xs if LI_HALF + 70 <= x <= width - LI_HALF - 70))
        self.ys = sorted(set(y for y in ys if LI_HALF < y < nm(template.ROW_HEIGHT) - LI_HALF))
        self.fixed_poly = fixed_poly
        self.met1_ys = set(met1_ys)
        self.edge = 70
        self.met1 = False
        self.cache = {}
        self.pending = []
        self.held = []
        self.banned = set()
        self.tracks = [nm(template.track(template.LI1_X, k)) for k in range(width // nm(template.SITE_WIDTH))]
        self.kept_pads = []
        self.kept_mcons = []

    # ------------------------------------------------------------ validity
    def others(self, plan, net, layer):
        """Other nets' shapes on a layer, kept while one net is routed because only that net changes."""
        key = (id(plan), net, layer)
        if key not in self.cache:
            self.cache = {k: v for k, v in self.cache.items() if k[:2] == key[:2]}
            self.cache[key] = plan.others(layer, net)
        return self.cache[key]

    def forget(self):
        """Drops the cached shapes of other nets. Called wherever the plan changes,
        because a net routed on a stale view can run over another net's pin."""
        self.cache = {}

    def li_ok(self, plan, net, rect, extra=()):
        if rect[0] < LI_HALF or rect[2] > self.width - LI_HALF:
            return False
        for shape in list(plan.of("li", net)) + list(extra):
            if skewed(rect, shape, 2 * LI_HALF) or alongside(rect, shape, LI_SPACE):
                return False
        return clear(rect, [], self.others(plan, net, "li"), LI_SPACE)

    def met1_ok(self, plan, net, rect):
        if rect[0] < self.edge or rect[2] > self.width - self.edge:
            return False
        if not clear(rect, [], self.kept_pads, MET1_SPACE):
            return False
        return clear(rect, [], self.others(plan, net, "met1"), MET1_SPACE)

    def mcon_ok(self, plan, net, point):
        rect = (point[0] - MCON_HALF, point[1] - MCON_HALF, point[0] + MCON_HALF, point[1] + MCON_HALF)
        pad = (point[0] - PAD_HALF, point[1] - PAD_HALF, point[0] + PAD_HALF, point[1] + PAD_HALF)
        if not clear(rect, [], self.others(plan, net, "mcon") + plan.of("mcon", net) + self.kept_mcons, MCON_SPACE):
            return False
        return self.met1_ok(plan, net, pad)

    def access(self, plan, rect):
        """On-grid met1 access points on a pin's li1 that no met1 or mcon drawn so far blocks."""
        met1 = [shape for shapes in plan.met1.values() for shape in shapes] + self.kept_pads
        mcons = [shape for shapes in plan.mcon.values() for shape in shapes] + self.kept_mcons
        points = []
        for x in self.tracks:
            for y in sorted(self.met1_ys):
                mcon = (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
                if not (rect[0] <= mcon[0] and rect[1] <= mcon[1] and rect[2] >= mcon[2] and rect[3] >= mcon[3]):
                    continue
                pad = (x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
                if pad[0] < self.edge or pad[2] > self.width - self.edge:
                    continue
                if clear(pad, [], met1, MET1_SPACE) and clear(mcon, [], mcons, MCON_SPACE):
                    points.append((x, y))
        return points

    def keep(self, points):
        """Keeps later met1 and mcons off a placed pin's access points."""
        for x, y in points:
            self.kept_pads.append((x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF))
            self.kept_mcons.append((x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF))

    def option_ok(self, plan, net, option):
        for rect in option.li:
            if not self.li_ok(plan, net, rect):
                return False
        column = getattr(option, "column", [])
        for rect in option.poly:
            for shape in self.fixed_poly + self.others(plan, net, "poly"):
                if shape in column:
                    continue
                if not apart(rect, shape, POLY_SPACE):
                    return False
            for shape in plan.of("poly", net):
                if apart(rect, shape, POLY_SPACE) is False:
                    return False
        return True

    # ------------------------------------------------------------ search
    def points_in(self, rects):
        found = set()
        for rect in rects:
            for x in self.xs:
                if rect[0] <= x <= rect[2]:
                    for y in self.ys:
                        if rect[1] <= y <= rect[3]:
                            found.add((x, y))
        return found

    def find(self, plan, net, sources, targets):
        """search(), repeated with the segments banned that would take the last
        option of a pending terminal, which single segments can't see."""
        self.banned = set()
        for _ in range(RESEARCHES):
            path = self.search(plan, net, sources, targets)
            if path is None:
                return None
            rects = {}
            for (layer_a, a), (layer_b, b) in zip(path, path[1:]):
                if layer_a == layer_b == LI:
                    rects[(a, b) if a < b else (b, a)] = wire(a, b, LI_HALF)
                elif layer_a != layer_b:
                    rects[(a, a)] = wire(a, a, LI_HALF)
            bad = set()
            for box, free in self.pending:
                hits = {}
                for index, shapes in enumerate(free):
                    for key, rect in rects.items():
                        x1, y1, x2, y2 = rect[0] - LI_SPACE, rect[1] - LI_SPACE, rect[2] + LI_SPACE, rect[3] + LI_SPACE
                        if any(s[0] < x2 and s[2] > x1 and s[1] < y2 and s[3] > y1 for s in shapes):
                            hits.setdefault(index, set()).add(key)
                if len(hits) == len(free):
                    for keys in hits.values():
                        bad |= keys
            if not bad:
                return path
            self.banned |= bad
        return None

    def search(self, plan, net, sources, targets):
        """Cheapest path from any source point on li1 to any target point. Returns the list of (layer, point)."""
        xs, ys = self.xs, self.ys
        x_index = {x: i for i, x in enumerate(xs)}
        y_index = {y: i for i, y in enumerate(ys)}
        start = [(LI, point) for point in sources]
        best = {}
        queue = []
        counter = itertools.count()
        for state in start:
            best[(state, 0)] = 0
            heapq.heappush(queue, (0, next(counter), state, (None, 0), None))
        came = {}
        li_cache, met1_cache, via_cache = {}, {}, {}
        while queue:
            cost, _, state, heading, parent = heapq.heappop(queue)
            key = (state, heading[1])
            if key in came:
                continue
            came[key] = parent
            layer, point = state
            if layer == LI and point in targets and self.lands(targets, point, parent):
                path = []
                node = key
                while node is not None:
                    path.append(node[0])
                    node = came[node]
                return list(reversed(path))
            i, j = x_index[point[0]], y_index[point[1]]
            moves = []
            for di, dj, direction in ((1, 0, "h"), (-1, 0, "h"), (0, 1, "v"), (0, -1, "v")):
                a, b = i + di, j + dj
                if not (0 <= a < len(xs) and 0 <= b < len(ys)):
                    continue
                if layer == MET1 and direction == "v":
                    continue
                if layer == MET1 and ys[b] not in self.met1_ys:
                    continue
                moves.append(((layer, (xs[a], ys[b])), direction))
            # one met1 run at most in a path, so that no two of its pads crowd each other
            phase = heading[1]
            if self.met1 and point[1] in self.met1_ys and phase < 2:
                moves.append(((MET1 if layer == LI else LI, point), "via"))
            for (next_layer, next_point), direction in moves:
                if direction == "via":
                    if (point, point) in self.banned:
                        continue
                    if point not in via_cache:
                        via_cache[point] = self.mcon_ok(plan, net, point) and self.li_ok(
                            plan, net, wire(point, point, LI_HALF))
                    if not via_cache[point]:
                        continue
                    step = VIA
                elif layer == LI:
                    segment = (point, next_point) if point < next_point else (next_point, point)
                    if segment in self.banned:
                        continue
                    if segment not in li_cache:
                        rect = wire(segment[0], segment[1], LI_HALF)
                        li_cache[segment] = self.li_ok(plan, net, rect) and self.spares(rect)
                    if li_cache[segment] is False:
                        continue
                    step = abs(next_point[0] - point[0]) + abs(next_point[1] - point[1]) + TAKEN * li_cache[segment][1]
                else:
                    segment = (point, next_point) if point < next_point else (next_point, point)
                    if segment not in met1_cache:
                        met1_cache[segment] = self.met1_ok(plan, net, wire(segment[0], segment[1], MET1_HALF))
                    if not met1_cache[segment]:
                        continue
                    step = MET1_LENGTH * abs(next_point[0] - point[0])
                if direction != "via" and heading[0] not in (None, direction):
                    step += BEND
                next_heading = (None, phase + 1) if direction == "via" else (direction, phase)
                next_key = ((next_layer, next_point), next_heading[1])
                total = cost + step
                if next_key in came or best.get(next_key, 1 << 60) <= total:
                    continue
                best[next_key] = total
                heapq.heappush(queue, (total, next(counter), (next_layer, next_point), next_heading, key))
        return None

    def hold(self, plan, terminals):
        """Gate terminals of other nets that are still to be reached, each with its free options."""
        self.pending = []
        self.held = terminals
        for owner, terminal in terminals:
            free = [option.li for option in terminal.options if self.option_ok(plan, owner, option)]
            if free:
                shapes = [shape for option in free for shape in option]
                box = (min(s[0] for s in shapes), min(s[1] for s in shapes),
                       max(s[2] for s in shapes), max(s[3] for s in shapes))
                self.pending.append((box, free))

    def spares(self, rect):
        """(True, options taken) where a wire leaves every pending terminal an option, else False."""
        x1, y1, x2, y2 = rect[0] - LI_SPACE, rect[1] - LI_SPACE, rect[2] + LI_SPACE, rect[3] + LI_SPACE
        taken = 0
        for box, free in self.pending:
            if box[0] >= x2 or box[2] <= x1 or box[1] >= y2 or box[3] <= y1:
                continue
            hit = 0
            for shapes in free:
                if any(s[0] < x2 and s[2] > x1 and s[1] < y2 and s[3] > y1 for s in shapes):
                    hit += 1
            if hit == len(free):
                return False
            taken += hit
        return (True, taken)

    def lands(self, targets, point, parent):
        """True where the last wire into a target meets its shapes squarely."""
        if not isinstance(targets, dict) or parent is None:
            return True
        (layer, before), _ = parent
        if layer != LI:
            return True
        rect = wire(before, point, LI_HALF)
        return not any(skewed(rect, shape, 2 * LI_HALF) for shape in targets[point].li)

    def commit(self, plan, net, path):
        """Adds the wires, mcons and pads of a path to the plan, and frees the options it takes."""
        self.record(plan, net, path)
        self.hold(plan, self.held)

    def record(self, plan, net, path):
        self.forget()
        runs = []
        for (layer_a, a), (layer_b, b) in zip(path, path[1:]):
            if layer_a != layer_b:
                plan.add("mcon", net, (a[0] - MCON_HALF, a[1] - MCON_HALF, a[0] + MCON_HALF, a[1] + MCON_HALF))
                plan.add("met1", net, (a[0] - PAD_HALF, a[1] - PAD_HALF, a[0] + PAD_HALF, a[1] + PAD_HALF))
                plan.add("li", net, wire(a, a, LI_HALF))
                continue
            runs.append((layer_a, a, b))
        merged = []
        for layer, a, b in runs:
            if merged and merged[-1][0] == layer and merged[-1][2] == a and (
                    (merged[-1][1][0] == a[0] == b[0]) or (merged[-1][1][1] == a[1] == b[1])):
                merged[-1] = (layer, merged[-1][1], b)
            else:
                merged.append((layer, a, b))
        for layer, a, b in merged:
            if layer == LI:
                plan.add("li", net, wire(a, b, LI_HALF))
            else:
                plan.add("met1", net, wire(a, b, MET1_HALF))

    def square(self, plan, net):
        """Lines up the edges of a net's overlapping li1 shapes that differ by less than li.1,
        because the small steps between them read as narrow li1."""
        rects = [list(rect) for rect in plan.of("li", net)]
        changed = True
        while changed:
            changed = False
            for a, b in itertools.permutations(rects, 2):
                if a[0] > b[2] or b[0] > a[2] or a[1] > b[3] or b[1] > a[3]:
                    continue
                for low, high in ((0, 2), (1, 3)):
                    if 0 < a[low] - b[low] < 2 * LI_HALF:
                        a[low] = b[low]
                        changed = True
                    if 0 < b[high] - a[high] < 2 * LI_HALF:
                        a[high] = b[high]
                        changed = True
        squared = [tuple(rect) for rect in rects]
        others = plan.others("li", net)
        for rect in squared:
            if not clear(rect, [], others, LI_SPACE) or rect[0] < LI_HALF or rect[2] > self.width - LI_HALF:
                raise RouteError("%s: squaring its joints crowds another net" % net)
        plan.li[net] = squared
        self.forget()

    def route(self, plan, net, stage="all"):
        """Routes one net into the plan: its diffusion nodes together in stage
        "nodes", its contacts and pin in stage "rest". Raises RouteError."""
        fixed = [terminal for terminal in net.terminals if terminal.fixed]
        loose = [terminal for terminal in net.terminals if not terminal.fixed]
        if stage in ("all", "nodes") and len(fixed) > 1:
            tree = list(fixed[0].options[0].li)
            for terminal in fixed[1:]:
                island = terminal.options[0].li
                connected = self.connected(plan, net.name, tree)
                if any(apart(a, b, 1) is None for a in connected for b in island):
                    continue
                path = self.find(plan, net.name, self.points_in(connected), self.points_in(island))
                if path is None:
                    raise RouteError("%s: no path between its nodes" % net.name)
                self.commit(plan, net.name, path)
        if stage == "nodes":
            return plan

        if fixed:
            tree = list(fixed[0].options[0].li)
        else:
            first = loose[0]
            for option in first.options:
                if self.option_ok(plan, net.name, option):
                    self.take(plan, net.name, option)
                    tree = list(option.li)
                    break
            else:
                raise RouteError("%s: no room for the %s contact" % (net.name, first.name))
            loose = loose[1:]

        for terminal in loose + ([net.pin] if net.pin else []):
            targets = {}
            for option in terminal.options:
                if not self.option_ok(plan, net.name, option):
                    continue
                if option.pin and len(self.access(plan, option.pin)) < PIN_POINTS:
                    continue
                for point in self.points_in(option.li):
                    targets.setdefault(point, option)
            if not targets:
                raise RouteError("%s: no room for the %s contact" % (net.name, terminal.name))
            # A pin is reached on li1 where it can, so that no pad of its own
            # net covers its access points.
            sources = self.points_in(self.connected(plan, net.name, tree))
            jumpers = self.met1
            self.met1 = jumpers and terminal is not net.pin
            try:
                path = self.find(plan, net.name, sources, targets)
            finally:
                self.met1 = jumpers
            if path is None and terminal is net.pin and jumpers:
                path = self.find(plan, net.name, sources, targets)
            if path is None:
                raise RouteError("%s: no path to %s" % (net.name, terminal.name))
            self.commit(plan, net.name, path)
            option = targets[path[-1][1]]
            self.take(plan, net.name, option)
            if option.pin:
                points = self.access(plan, option.pin)
                if len(points) < PIN_POINTS:
                    raise RouteError("%s: its own pads cover the pin's access points" % net.name)
                self.keep(points[:PIN_POINTS])
            self.hold(plan, self.held)
        return plan

    def connected(self, plan, net, seeds):
        """The net's li1 shapes that touch the seeds, directly or through each other."""
        shapes = list(plan.of("li", net))
        found = [shape for shape in shapes if any(apart(shape, seed, 1) is None for seed in seeds)] + list(seeds)
        grown = True
        while grown:
            grown = False
            for shape in shapes:
                if shape not in found and any(apart(shape, other, 1) is None for other in found):
                    found.append(shape)
                    grown = True
        return found

    def take(self, plan, net, option):
        self.forget()
        for rect in option.li:
            plan.add("li", net, rect)
        for rect in option.poly:
            plan.add("poly", net, rect)
        for rect in option.licon:
            plan.add("licon", net, rect)
        if option.pin:
            plan.add("pins", net, option.pin)
