"""A small reader of Liberty files: groups, simple and complex attributes.

A group is a Group with its name, its arguments, its attributes (a list of
(name, value) in file order) and its subgroups. Comments are dropped. Anything
the reader does not understand is a LibertyError with the file and line.
"""

import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'''
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\\n)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<symbol>[{}():;,])
  | (?P<word>[^\s{}():;,"]+)
''', re.VERBOSE | re.DOTALL)


class LibertyError(ValueError):
    """A Liberty file that cannot be read."""


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]

    @property
    def name(self):
        return self.arguments[0] if self.arguments else None


def _tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment", "continuation"):
            if kind == "string":
                value = value[1:-1]
            yield kind, value, line
        line += value.count("\n") if kind != "string" else match.group().count("\n")
        position = match.end()


def read(text, path="<liberty>"):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text, path))
    index = 0

    def peek():
        if index >= len(tokens):
            raise LibertyError(f"{path}: ends inside a group")
        return tokens[index][1]

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError(f"{path}: ends inside a group")
        token = tokens[index]
        if expected is not None and token[1] != expected:
            raise LibertyError(f"{path}:{token[2]}: expected {expected!r}, found {token[1]!r}")
        index += 1
        return token

    def arguments():
        values = []
        take("(")
        while peek() != ")":
            kind, value, _ = take()
            if value != ",":
                values.append(value)
        take(")")
        return values

    def group(kind, args):
        node = Group(kind, args)
        take("{")
        while peek() != "}":
            kind_, name, line = take()
            if kind_ not in ("word", "string"):
                raise LibertyError(f"{path}:{line}: unexpected {name!r}")
            following = peek()
            if following == ":":
                take(":")
                parts = []
                while peek() != ";":
                    parts.append(take()[1])
                take(";")
                node.attributes.append((name, " ".join(parts)))
            elif following == "(":
                args_ = arguments()
                if peek() == "{":
                    node.groups.append(group(name, args_))
                else:
                    if index < len(tokens) and tokens[index][1] == ";":
                        take(";")
                    node.attributes.append((name, args_))
            else:
                raise LibertyError(f"{path}:{line}: {name!r} is neither an attribute nor a group")
        take("}")
        return node

    kind, name, line = take()
    if name != "library":
        raise LibertyError(f"{path}:{line}: the file does not start with a library group")
    top = group(name, arguments())
    if index != len(tokens):
        raise LibertyError(f"{path}:{tokens[index][2]}: text after the library group")
    return top


def table(group):
    """index_1, index_2 and values of a table group, as floats."""
    def numbers(key):
        value = group.attribute(key)
        if value is None:
            raise LibertyError(f"table {group.kind} has no {key}")
        return [[float(item) for item in row.split(",")] for row in value]

    index_1 = numbers("index_1")[0]
    index_2 = numbers("index_2")[0] if group.attribute("index_2") is not None else None
    values = numbers("values")
    return index_1, index_2, values
