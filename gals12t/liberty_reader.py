# ============================================================================
# liberty_reader.py: strict reader of Liberty library text
# ============================================================================

import bisect
import re

from gals12t.characterise.model import CharacteriseError
from gals12t.characterise.tables import Table

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"[^"\n]*")
  | (?P<word>[A-Za-z0-9_.+\-]+)
  | (?P<mark>[{}():;,])
""", re.X | re.S)

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments, line):
        self.kind, self.arguments, self.line = kind, arguments, line
        self.simple = {}             # name -> (value, line)
        self.complex = {}            # name -> [(arguments, line)]
        self.groups = []
        self.table = None

    def name(self):
        if len(self.arguments) != 1:
            raise LibertyError(f"line {self.line}: {self.kind} group needs one name, "
                               f"not {len(self.arguments)}")
        return self.arguments[0]

    def attribute(self, name, default=None):
        return self.simple[name][0] if name in self.simple else default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

def tokens(text):
    """(kind, text, line) of every token; comments and continuations dropped."""
    line, position, found = 1, 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"line {line}: comment is not closed")
            if text[position] == '"':
                raise LibertyError(f"line {line}: string is not closed on its line")
            raise LibertyError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind in ("word", "string", "mark"):
            value = match.group()
            found.append((kind, value.strip('"') if kind == "string" else value, line))
        line += match.group().count("\n")
        position = match.end()
    return found, line


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

class Parser:
    def __init__(self, text):
        self.tokens, self.last_line = tokens(text)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "end of file", self.last_line)

    def take(self, *marks):
        kind, value, line = self.peek()
        if marks and not (kind == "mark" and value in marks):
            raise LibertyError(f"line {line}: expected {' or '.join(repr(m) for m in marks)}, "
                               f"found {value!r}")
        self.position += 1
        return kind, value, line

    def value(self):
        kind, value, line = self.peek()
        if kind not in ("word", "string"):
            raise LibertyError(f"line {line}: expected a value, found {value!r}")
        self.position += 1
        return value

    def arguments(self):
        self.take("(")
        found = []
        if self.peek()[:2] == ("mark", ")"):
            self.take(")")
            return found
        while True:
            found.append(self.value())
            if self.take(",", ")")[1] == ")":
                return found

    def statements(self, group):
        while True:
            kind, value, line = self.peek()
            if kind == "end":
                if group.kind is None:
                    return
                raise LibertyError(f"line {group.line}: {group.kind} group is not closed")
            if kind == "mark" and value == "}":
                if group.kind is None:
                    raise LibertyError(f"line {line}: '}}' closes no group")
                self.take("}")
                return
            if kind != "word":
                raise LibertyError(f"line {line}: expected a name, found {value!r}")
            self.position += 1
            self.statement(group, value, line)

    def statement(self, group, name, line):
        if self.peek()[:2] == ("mark", ":"):
            self.take(":")
            value = self.value()
            self.take(";")
            if name in group.simple:
                raise LibertyError(f"line {line}: {name} is already set at line {group.simple[name][1]}")
            group.simple[name] = (value, line)
            return
        arguments = self.arguments()
        if self.peek()[:2] == ("mark", "{"):
            self.take("{")
            child = Group(name, arguments, line)
            self.statements(child)
            group.groups.append(child)
        else:
            self.take(";")
            group.complex.setdefault(name, []).append((arguments, line))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def numbers(text, line):
    found = []
    for item in text.split(","):
        if not NUMBER.fullmatch(item.strip()):
            raise LibertyError(f"line {line}: {item.strip()!r} is not a number")
        found.append(float(item))
    return found


class Cube:
    """A three-dimensional table: values[i][j][k] at index_1[i], index_2[j]
    and index_3[k]."""

    def __init__(self, index_1, index_2, index_3, values, name="table"):
        self.index_1, self.index_2, self.index_3 = list(index_1), list(index_2), list(index_3)
        self.values, self.name = values, name
        for index in self.indices:
            if any(second <= first for first, second in zip(index, index[1:])):
                raise LibertyError(f"{name}: index {index} does not increase")
        shape = [len(index) for index in self.indices]
        if len(values) != shape[0] or any(len(block) != shape[1] for block in values) \
                or any(len(row) != shape[2] for block in values for row in block):
            raise LibertyError(f"{name}: values are not {shape[0]} by {shape[1]} by {shape[2]}")

    @property
    def indices(self):
        return [self.index_1, self.index_2, self.index_3]


def multilinear(indices, values, point, name="table", labels=None):
    """Value of a table of any number of dimensions at point, linear along
    each axis between the two entries that bracket it. A point past an
    index is refused."""
    labels = labels or [f"index_{number}" for number in range(1, len(indices) + 1)]
    if len(point) != len(indices):
        raise LibertyError(f"{name}: a point of {len(point)} values for {len(indices)} indices")
    for value, index, label in zip(point, indices, labels):
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{name}: {label} {value:g} lies outside the table's range "
                               f"{index[0]:g} to {index[-1]:g}")

    def along(values, axis):
        if axis == len(indices):
            return values
        index, value = indices[axis], point[axis]
        if len(index) == 1:
            return along(values[0], axis + 1)
        low = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
        share = (value - index[low]) / (index[low + 1] - index[low])
        return (1 - share) * along(values[low], axis + 1) + share * along(values[low + 1], axis + 1)

    return along(values, 0)


def read_table(group):
    """Index and values of a table group, checked against each other."""
    entries = {}
    for name in ("index_1", "index_2", "index_3", "values"):
        uses = group.complex.get(name, [])
        if len(uses) > 1:
            raise LibertyError(f"line {uses[1][1]}: {name} is given twice in {group.kind}")
        if uses:
            entries[name] = [numbers(row, uses[0][1]) for row in uses[0][0]]
    if "index_1" not in entries:
        raise LibertyError(f"line {group.line}: {group.kind} table has no index_1")
    if any(len(entries[name]) != 1 for name in ("index_1", "index_2", "index_3") if name in entries):
        raise LibertyError(f"line {group.line}: {group.kind} index must be one quoted list")
    if "index_3" in entries and "index_2" not in entries:
        raise LibertyError(f"line {group.line}: {group.kind} table has index_3 but no index_2")

    # One-dimensional tables are checked for length and left unread
    if "index_2" not in entries:
        if len(entries["values"]) != 1 or len(entries["values"][0]) != len(entries["index_1"][0]):
            raise LibertyError(f"line {group.line}: {group.kind} values do not match index_1")
        return None

    # Three-dimensional tables hold a string of index_3 values for each
    # pair of index_1 and index_2, with index_2 varying fastest
    name = f"{group.kind} at line {group.line}"
    if "index_3" in entries:
        first, second, third = (entries[key][0] for key in ("index_1", "index_2", "index_3"))
        rows = entries["values"]
        if len(rows) != len(first) * len(second):
            raise LibertyError(f"{name}: {len(rows)} value strings, expected {len(first)} by {len(second)}")
        blocks = [rows[position:position + len(second)] for position in range(0, len(rows), len(second))]
        return Cube(first, second, third, blocks, name)

    try:
        return Table(entries["index_1"][0], entries["index_2"][0], entries["values"], name)
    except CharacteriseError as error:
        raise LibertyError(str(error)) from None


def attach_tables(group):
    if "values" in group.complex:
        group.table = read_table(group)
    for child in group.groups:
        attach_tables(child)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def parse(text):
    """The library group, with a Table on every group that holds values."""
    top = Group(None, [], 0)
    Parser(text).statements(top)
    if top.simple or top.complex or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError("the file must hold exactly one library group and nothing else")
    library = top.groups[0]
    attach_tables(library)
    return library
