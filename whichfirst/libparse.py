# Liberty reader

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<open_string>")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*)|\\(?=\S))+)
  | (?P<stray>\\)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
TIME_UNIT = re.compile(r"\s*([0-9.]+)\s*(fs|ps|ns|us|ms|s)\s*")
SECONDS = {"fs": Decimal("1e-15"), "ps": Decimal("1e-12"), "ns": Decimal("1e-9"),
           "us": Decimal("1e-6"), "ms": Decimal("1e-3"), "s": Decimal(1)}


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    path: str = ""
    line: int = 0

    def attribute(self, name, default=None):
        """Value of the first attribute of this name."""
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def find(self, kind, name=None):
        """Child groups of a kind, those whose first argument is name if given."""
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def where(self):
        return f"{self.path} line {self.line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    @property
    def first(self):
        return self.values[0][0]


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokenize(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        kind = match.lastgroup
        if kind == "open_comment":
            raise LibertyError(f"{path} line {line}: comment is not closed with */")
        if kind == "open_string":
            raise LibertyError(f"{path} line {line}: string is not closed on its line")
        if kind == "stray":
            raise LibertyError(f"{path} line {line}: backslash is not at the end of its line")
        if kind == "string":
            tokens.append(Token(kind, CONTINUATION.sub("", match.group()[1:-1]), line))
        elif kind in ("punct", "word"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, line, message):
        raise LibertyError(f"{self.path} line {line}: {message}")

    def is_punct(self, token, text):
        return token is not None and token.kind == "punct" and token.text == text

    def statement(self, parent):
        """One attribute or group, added to parent."""
        name = self.take()
        if name.kind != "word":
            self.fail(name.line, f"expected an attribute or group name, found {name.text!r}")
        token = self.take()

        # Read a simple attribute
        if self.is_punct(token, ":"):
            value = self.take()
            if value is None or value.kind == "punct":
                self.fail(token.line, f"attribute {name.text} has no value")
            end = self.peek()
            if not self.is_punct(end, ";"):
                self.fail(value.line, f"missing ';' after attribute {name.text}")
            self.take()
            parent.attributes.append((name.text, value.text))
            return

        if not self.is_punct(token, "("):
            self.fail(name.line, f"expected ':' or '(' after {name.text}")

        # Read the arguments
        args = []
        while True:
            token = self.take()
            if token is None:
                self.fail(name.line, f"{name.text} ( has no closing parenthesis")
            if self.is_punct(token, ")"):
                break
            if self.is_punct(token, ","):
                continue
            if token.kind == "punct":
                self.fail(token.line, f"unexpected {token.text!r} in the arguments of {name.text}")
            args.append(token.text)

        # Read a complex attribute or a group body
        token = self.peek()
        if self.is_punct(token, ";"):
            self.take()
            parent.attributes.append((name.text, tuple(args)))
            return
        if not self.is_punct(token, "{"):
            self.fail(self.tokens[self.position - 1].line, f"missing ';' after attribute {name.text}")
        self.take()
        group = Group(name.text, args, path=self.path, line=name.line)
        while not self.is_punct(self.peek(), "}"):
            if self.peek() is None:
                self.fail(name.line, f"group {group.title()} has no closing brace")
            self.statement(group)
        self.take()
        if self.is_punct(self.peek(), ";"):
            self.take()
        parent.groups.append(group)


def parse_text(text, path="<text>"):
    """The library group of Liberty text."""
    path = str(path)
    parser = Parser(tokenize(text, path), path)
    top = Group("", [], path=path)
    while parser.peek() is not None:
        if parser.is_punct(parser.peek(), "}"):
            parser.fail(parser.peek().line, "'}' closes no group")
        parser.statement(top)
    libraries = top.find("library")
    if len(top.groups) != 1 or len(libraries) != 1 or top.attributes:
        raise LibertyError(f"{path}: expected exactly one library group and nothing else at the top level")
    return libraries[0]


def parse(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    return parse_text(text, path)


def cells(library):
    return {group.args[0]: group for group in library.find("cell") if group.args}


def find_cell(library, name):
    """Cell group by name, or None."""
    found = library.find("cell", name)
    return found[0] if found else None


def pins(cell):
    """Pin groups by name, a group naming several pins listed under each."""
    return {name: group for group in cell.find("pin") for name in group.args}


def numbers(group, name, text):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{group.where()}: {group.kind} {name} holds {text!r}, not numbers") from None


def index(group, name, library):
    """An index of a table group, taken from its template when the group has none."""
    value = group.attribute(name)
    if value is None and library is not None and group.args:
        for template in library.find("lu_table_template", group.args[0]):
            value = template.attribute(name)
    if value is None:
        return []
    if isinstance(value, str):
        raise LibertyError(f"{group.where()}: {group.kind} {name} is not a list in parentheses")
    return numbers(group, name, " ".join(value))


def read_table(group, library=None):
    """Indices and values of a table group such as cell_rise; a scalar table holds one value."""
    values = group.attribute("values")
    if values is None or isinstance(values, str):
        raise LibertyError(f"{group.where()}: {group.title()} has no values ( ... ) list")
    rows = [numbers(group, "values", text) for text in values]
    if group.args and group.args[0] == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{group.where()}: scalar {group.kind} holds more than one value")
        return Table([], [], rows)
    index_1 = index(group, "index_1", library)
    index_2 = index(group, "index_2", library)

    # Check the shape
    if index_2:
        shape = [len(index_2)] * len(index_1)
    else:
        shape = [len(index_1)]
    if [len(row) for row in rows] != shape:
        raise LibertyError(f"{group.where()}: {group.kind} values are {len(rows)} rows of "
                           f"{', '.join(str(len(row)) for row in rows)}, but the indices give "
                           f"{len(shape)} rows of {shape[0] if shape else 0}")
    return Table(index_1, index_2, rows)


def time_unit(library):
    """The library's time unit in seconds, as a Decimal."""
    text = library.attribute("time_unit")
    if text is None:
        raise LibertyError(f"{library.where()}: library has no time_unit")
    match = TIME_UNIT.fullmatch(text) if isinstance(text, str) else None
    try:
        scale = Decimal(match.group(1)) if match else None
    except InvalidOperation:
        scale = None
    if scale is None:
        raise LibertyError(f"{library.where()}: time_unit {text!r} is not a number and a unit such as 1ns")
    return scale * SECONDS[match.group(2)]
