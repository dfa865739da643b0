import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)     # simple: name to value
    complex: dict = field(default_factory=dict)        # name to list of argument lists
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        raise LibertyError(f"{self.kind} {self.name}: no {kind} {name!r}")

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name}: no attribute {name}")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {name} is not a number: {self.attributes[name]!r}")

    def values(self):
        """Value rows of a table group."""
        if "values" not in self.complex:
            raise LibertyError(f"{self.kind} {self.name}: a table needs values")
        try:
            return [[float(value) for value in row.split(",")] for row in self.complex["values"][0]]
        except ValueError as error:
            raise LibertyError(f"{self.kind} {self.name}: bad number in a table ({error})")

    def table(self, library=None):
        """Index lists and value rows of a table group.

        A table without indexes of its own takes them from its template in
        the library group, as Liberty allows.
        """
        rows = self.values()
        source = self
        if "index_1" not in self.complex and self.name != "scalar":
            if library is None:
                raise LibertyError(f"{self.kind} {self.name}: the table has no indexes and no library to find its template in")
            templates = [group for group in library.groups if group.name == self.name and group.kind.endswith("template")]
            if not templates:
                raise LibertyError(f"{self.kind}: no template {self.name!r} in library {library.name}")
            source = templates[0]
        try:
            indexes = [[float(value) for value in source.complex[key][0][0].split(",")]
                       for key in ("index_1", "index_2") if key in source.complex]
        except ValueError as error:
            raise LibertyError(f"{source.kind} {source.name}: bad number in an index ({error})")
        return indexes, rows


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"cannot read Liberty at offset {position}: {text[position:position + 40]!r}")
        position = match.end()
        comment, continuation, string, symbol, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif symbol is not None:
            yield ("symbol", symbol)
        elif word is not None:
            yield ("word", word)


def parse(text: str) -> Group:
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty ends inside a group")
        token = stream[position]
        position += 1
        return token

    def arguments():
        values = []
        while True:
            kind, value = take()
            if (kind, value) == ("symbol", ")"):
                return values
            if (kind, value) == ("symbol", ","):
                continue
            if kind == "symbol":
                raise LibertyError(f"unexpected {value!r} in an argument list")
            values.append(value)

    def body(group):
        while True:
            kind, value = take()
            if (kind, value) == ("symbol", "}"):
                return group
            if kind == "symbol":
                raise LibertyError(f"unexpected {value!r} in {group.kind} {group.name}")
            name = value
            kind, value = take()
            if value == ":":
                _, attribute = take()
                group.attributes[name] = attribute
                if stream[position:position + 1] == [("symbol", ";")]:
                    take()
            elif value == "(":
                values = arguments()
                following = stream[position] if position < len(stream) else None
                if following == ("symbol", "{"):
                    take()
                    group.groups.append(body(Group(name, values[0] if values else "")))
                else:
                    group.complex.setdefault(name, []).append(values)
                    if following == ("symbol", ";"):
                        take()
            else:
                raise LibertyError(f"unexpected {value!r} after {name} in {group.kind} {group.name}")

    kind, value = take()
    if value != "library":
        raise LibertyError(f"a Liberty file starts with a library group, not {value!r}")
    if take() != ("symbol", "("):
        raise LibertyError("library needs a name in parentheses")
    names = arguments()
    if take() != ("symbol", "{"):
        raise LibertyError("library group has no body")
    library = body(Group("library", names[0] if names else ""))
    if position < len(stream):
        raise LibertyError(f"unexpected {stream[position][1]!r} after the library group")
    return library


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file at {path}")
    return parse(path.read_text())
