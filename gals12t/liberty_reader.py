# ============================================================================
# liberty_reader.py: strict reader of Liberty library text
# ============================================================================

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


def read_table(group):
    """Index and values of a table group, checked against each other."""
    entries = {}
    for name in ("index_1", "index_2", "values"):
        uses = group.complex.get(name, [])
        if len(uses) > 1:
            raise LibertyError(f"line {uses[1][1]}: {name} is given twice in {group.kind}")
        if uses:
            entries[name] = [numbers(row, uses[0][1]) for row in uses[0][0]]
    if "index_1" not in entries:
        raise LibertyError(f"line {group.line}: {group.kind} table has no index_1")
    if any(len(entries[name]) != 1 for name in ("index_1", "index_2") if name in entries):
        raise LibertyError(f"line {group.line}: {group.kind} index must be one quoted list")

    # One-dimensional tables are checked for length and left unread
    if "index_2" not in entries:
        if len(entries["values"]) != 1 or len(entries["values"][0]) != len(entries["index_1"][0]):
            raise LibertyError(f"line {group.line}: {group.kind} values do not match index_1")
        return None

    try:
        return Table(entries["index_1"][0], entries["index_2"][0], entries["values"],
                     f"{group.kind} at line {group.line}")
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
