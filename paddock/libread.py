# ---------------------------------------------------------------------------
# libread.py   reads Liberty groups, tables and their interpolation
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'(?P<space>\s+|\\[ \t]*\r?\n|/\*.*?\*/)|(?P<string>"[^"\n]*")|(?P<mark>[(){}:;,])'
                   r'|(?P<word>[^\s(){}:;,"\\]+)', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)     # (name, value), value a string or a list of args
    groups: list = field(default_factory=list)
    where: str = ""

    def values(self, name):
        return [value for key, value in self.attributes if key == name]

    def simple(self, name):
        found = [value for value in self.values(name) if isinstance(value, str)]
        if len(found) != 1:
            raise LibertyError("%s has %d %s attributes, not one" % (self.where, len(found), name))
        return found[0]

    def number(self, name):
        return to_number(self.simple(name), "%s %s" % (self.where, name))

    def complex(self, name):
        found = [value for value in self.values(name) if isinstance(value, list)]
        if len(found) != 1:
            raise LibertyError("%s has %d %s attributes, not one" % (self.where, len(found), name))
        return found[0]

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args == [name])]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyError("%s has %d %s groups%s, not one" % (self.where, len(found), kind,
                                                                  " named %s" % name if name else ""))
        return found[0]


def to_number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise LibertyError("%s is not a number: %s" % (where, text))
    value = float(text)
    if not math.isfinite(value):
        raise LibertyError("%s is not finite: %s" % (where, text))
    return value


def tokens(text, start=0):
    """Tokens of Liberty text from start, as (kind, text, offset), without spaces or comments."""
    position = start
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError("unparsed Liberty text at line %d: %s"
                             % (text.count("\n", 0, position) + 1, text[position:position + 30].split("\n")[0]))
        position = match.end()
        if match.lastgroup != "space":
            yield match.lastgroup, match.group(), match.start()


class Parser:
    def __init__(self, text, start=0):
        self.text = text
        self.stream = tokens(text, start)
        self.ahead = next(self.stream, None)

    def line(self, offset=None):
        if offset is None:
            offset = self.ahead[2] if self.ahead else len(self.text)
        return self.text.count("\n", 0, offset) + 1

    def take(self, *allowed):
        token = self.ahead
        if token is None:
            raise LibertyError("Liberty text ends early, %s expected" % " or ".join(allowed))
        if allowed and token[1] not in allowed and token[0] not in allowed:
            raise LibertyError("Liberty line %d: %s where %s was expected" % (self.line(token[2]), token[1],
                                                                            " or ".join(allowed)))
        self.ahead = next(self.stream, None)
        return token

    def args(self):
        self.take("(")
        found = []
        while self.ahead and self.ahead[1] != ")":
            kind, text, _ = self.take("word", "string")
            found.append(text[1:-1] if kind == "string" else text)
            if self.ahead and self.ahead[1] == ",":
                self.take(",")
            elif self.ahead and self.ahead[1] != ")":
                raise LibertyError("Liberty line %d: %s in an argument list" % (self.line(), self.ahead[1]))
        self.take(")")
        return found

    def group(self, where):
        """One group, its keyword next."""
        kind = self.take("word")[1]
        args = self.args()
        group = Group(kind, args, where="%s %s (%s)" % (where, kind, ", ".join(args)))
        self.take("{")
        self.body(group, closed=True)
        return group

    def body(self, group, closed):
        """Statements up to the group's closing brace, or to the end of the text where closed is False."""
        while True:
            if self.ahead is None:
                if closed:
                    raise LibertyError("%s is not closed" % group.where)
                return
            if self.ahead[1] == "}":
                if not closed:
                    raise LibertyError("Liberty line %d: a brace closes nothing" % self.line())
                self.take("}")
                return
            name = self.take("word")[1]
            if self.ahead and self.ahead[1] == ":":
                self.take(":")
                kind, text, _ = self.take("word", "string")
                group.attributes.append((name, text[1:-1] if kind == "string" else text))
                self.take(";")
                continue
            args = self.args()
            if self.ahead and self.ahead[1] == "{":
                self.take("{")
                child = Group(name, args, where="%s %s (%s)" % (group.where, name, ", ".join(args)))
                self.body(child, closed=True)
                group.groups.append(child)
            else:
                group.attributes.append((name, args))
                if self.ahead and self.ahead[1] == ";":
                    self.take(";")


class Library:
    """The library-level attributes and templates of a Liberty text, and its cells on demand."""

    def __init__(self, text, label):
        self.text = text
        self.label = label
        first = re.search(r"\bcell\s*\(", text)
        parser = Parser(text[:first.start()] if first else text)
        name = parser.take("word")[1]
        if name != "library":
            raise LibertyError("%s does not begin with a library group" % label)
        self.header = Group("library", parser.args(), where=label)
        parser.take("{")
        parser.body(self.header, closed=first is None)
        self.templates = self.named("lu_table_template")
        self.power_templates = self.named("power_lut_template")
        self.first_line = text.split("\n", 1)[0].strip()

    def named(self, kind):
        """Template groups of one kind by name, each name with every group that bears it."""
        found = {}
        for group in self.header.children(kind):
            if len(group.args) == 1:
                found.setdefault(group.args[0], []).append(group)
        return found

    def cell(self, name):
        found = list(re.finditer(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(name), self.text))
        if len(found) != 1:
            raise LibertyError("%s holds %d cells %s, not one" % (self.label, len(found), name))
        parser = Parser(self.text, found[0].start())
        group = parser.group(self.label)

        # Only the one cell is parsed, so a brace lost or added inside it
        # shows as a cell within it or as no cell or library end after it.
        if group.children("cell"):
            raise LibertyError("%s is not closed before cell %s" % (group.where, group.children("cell")[0].args[0]))
        if parser.ahead is None or parser.ahead[1] not in ("cell", "}"):
            raise LibertyError("%s is followed by %s, not by a cell or the library's end"
                             % (group.where, parser.ahead[1] if parser.ahead else "the end of the text"))
        return group


def numbers(text, where):
    return [to_number(part, where) for part in text.split(",")]


@dataclass
class Table:
    slews: list
    loads: list
    rows: list                      # rows by slew, entries by load

    def at(self, slew, load):
        return bilinear(self.slews, self.loads, self.rows, slew, load)


def table(library, group, where, power=False):
    """A delay or transition table, or with power an energy table, with the index of its template where it
    gives none."""
    name = group.args[0] if group.args else ""
    templates = (library.power_templates if power else library.templates).get(name, [])
    if not templates:
        raise LibertyError("%s names no template of its library" % where)
    if len(templates) > 1:
        raise LibertyError("%s names %d templates %s, not one" % (where, len(templates), name))
    template = templates[0]
    slew = "input_transition_time" if power else "input_net_transition"
    variables = (template.simple("variable_1"), template.simple("variable_2"))
    indexes = []
    for name in ("index_1", "index_2"):
        source = group if group.values(name) else template
        args = source.complex(name)
        if len(args) != 1:
            raise LibertyError("%s %s has %d strings, not one" % (where, name, len(args)))
        indexes.append(numbers(args[0], "%s %s" % (where, name)))
    rows = [numbers(text, "%s values" % where) for text in group.complex("values")]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        raise LibertyError("%s values are not %d x %d" % (where, len(indexes[0]), len(indexes[1])))
    if variables == (slew, "total_output_net_capacitance"):
        return Table(indexes[0], indexes[1], rows)
    if variables == ("total_output_net_capacitance", slew):
        return Table(indexes[1], indexes[0], [list(column) for column in zip(*rows)])
    raise LibertyError("%s has variables %s and %s" % (where, *variables))


# ---------------------------------------------------------------- interpolation
def bracket(index, value, name):
    """Left index of the interval that holds value. A value off the table is refused."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyError("the %s index is not rising: %s" % (name, index))
    if not index[0] <= value <= index[-1]:
        raise LibertyError("%s %g lies outside the table (%g to %g)" % (name, value, index[0], index[-1]))
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def bilinear(slews, loads, rows, slew, load):
    i = bracket(slews, slew, "slew")
    j = bracket(loads, load, "load")
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
            + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])


# ---------------------------------------------------------------- units
UNIT_KINDS = ("time", "capacitance", "leakage", "energy")


def check_units(library, kinds=UNIT_KINDS):
    """Refuses a library whose units differ from the ones every reader here assumes."""
    header = library.header
    if "time" in kinds and header.simple("time_unit") != "1ns":
        raise LibertyError("%s has time_unit %s, not 1ns" % (library.label, header.simple("time_unit")))
    if "capacitance" in kinds:
        unit = header.complex("capacitive_load_unit")
        if len(unit) != 2 or to_number(unit[0], "capacitive_load_unit") != 1 or unit[1].strip('"').lower() != "pf":
            raise LibertyError("%s has capacitive_load_unit (%s), not (1, pf)" % (library.label, ", ".join(unit)))
    if "leakage" in kinds and header.simple("leakage_power_unit") != "1nW":
        raise LibertyError("%s has leakage_power_unit %s, not 1nW"
                           % (library.label, header.simple("leakage_power_unit")))

    # Liberty gives internal energy in voltage_unit squared times
    # capacitive_load_unit unless the header names its own unit.
    if "energy" in kinds:
        if header.simple("voltage_unit") != "1V":
            raise LibertyError("%s has voltage_unit %s, not 1V" % (library.label, header.simple("voltage_unit")))
        if header.values("internal_power_unit") and header.simple("internal_power_unit") != "1pJ":
            raise LibertyError("%s has internal_power_unit %s, not 1pJ"
                               % (library.label, header.simple("internal_power_unit")))
