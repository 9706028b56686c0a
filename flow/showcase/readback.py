"""Read the showcase block's final database back and check each nachain master.

The expected instances are the nachain cells that the RTL instantiates at the
top level, by instance name and module. OpenROAD lists every instance of the
final database with its master, and each expected instance must be there with
its own master, with no other instance of a nachain master beside them. This
catches the resizer swapping one of our cells for a kit cell of the same
function (design review R5).
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CELL_PREFIX = "nachain_"
LISTER = Path(__file__).resolve().parent / "odb_masters.py"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9][0-9_.]*|'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<directive>`[A-Za-z_][A-Za-z0-9_]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<symbol>[^\sA-Za-z0-9_])
""", re.VERBOSE | re.DOTALL)

DIRECTIVES = {"`timescale", "`default_nettype"}
OPENERS = {"begin": "end", "generate": "endgenerate", "case": "endcase",
           "casex": "endcase", "casez": "endcase", "fork": "join",
           "function": "endfunction", "task": "endtask"}
CLOSERS = set(OPENERS.values())
STATEMENT_ENDS = {";"} | CLOSERS


class ReadbackError(ValueError):
    """An input of the read-back cannot be read."""


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    line: int


def tokenize(path, text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        kind = match.lastgroup
        if kind == "open_comment":
            raise ReadbackError(f"{path}:{line}: block comment without an end")
        if kind == "directive" and match.group() not in DIRECTIVES:
            raise ReadbackError(f"{path}:{line}: cannot read directive {match.group()}")
        if kind == "escaped" and match.group()[1:].startswith(CELL_PREFIX):
            raise ReadbackError(f"{path}:{line}: cannot read escaped name {match.group()}")
        if kind not in ("space", "line_comment", "block_comment"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def _instantiation(path, tokens, index):
    """Read "CELL NAME ( ... ) ;" from tokens[index].

    Return the instance and the index of its ';'.
    """
    cell = tokens[index]
    name = tokens[index + 1] if index + 1 < len(tokens) else None
    bracket = tokens[index + 2] if index + 2 < len(tokens) else None
    if name is None or name.kind != "name" or bracket is None or bracket.text != "(":
        raise ReadbackError(
            f"{path}:{cell.line}: cannot read this use of {cell.text} as 'CELL NAME ('")

    level = 0
    for position in range(index + 2, len(tokens)):
        if tokens[position].text == "(":
            level += 1
        elif tokens[position].text == ")":
            level -= 1
            if level == 0:
                end = tokens[position + 1] if position + 1 < len(tokens) else None
                if end is None or end.text != ";":
                    raise ReadbackError(
                        f"{path}:{cell.line}: instance {name.text} of {cell.text} is not "
                        f"followed by ';'")
                return Instance(name.text, cell.text, cell.line), position + 1
    raise ReadbackError(f"{path}:{cell.line}: instance {name.text} has no closing ')'")


def rtl_instances(path, top):
    """Return the nachain instances of module top, as the RTL writes them.

    Only a single instantiation "CELL NAME (...);" at the top level of module
    top is understood. Any other use of a nachain name, inside a block, in
    another module, with parameters or as an array, is refused, because its
    instance name in the netlist would not be the name written here.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadbackError(f"{path}:0: cannot read the RTL ({error})") from None

    tokens = tokenize(path, text)
    instances = []
    module = None
    found_top = False
    depth = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        word = token.text if token.kind == "name" else None
        previous = tokens[index - 1].text if index > 0 else None

        # Module boundaries
        if word in ("module", "macromodule"):
            following = tokens[index + 1] if index + 1 < len(tokens) else None
            if module is not None:
                raise ReadbackError(f"{path}:{token.line}: module inside module {module}")
            if following is None or following.kind != "name":
                raise ReadbackError(f"{path}:{token.line}: module without a name")
            module = following.text
            found_top |= module == top
            if module.startswith(CELL_PREFIX):
                raise ReadbackError(f"{path}:{token.line}: the RTL defines {module}")
            index += 1
        elif word == "endmodule":
            if module is None or depth:
                raise ReadbackError(f"{path}:{token.line}: endmodule out of place")
            module = None

        # Block nesting
        elif word in OPENERS:
            depth.append(OPENERS[word])
        elif word in CLOSERS:
            if not depth or depth[-1] != word:
                raise ReadbackError(f"{path}:{token.line}: {word} out of place")
            depth.pop()

        # nachain instantiations
        elif word is not None and word.startswith(CELL_PREFIX):
            if module != top:
                raise ReadbackError(f"{path}:{token.line}: {word} is used outside module {top}")
            if depth:
                raise ReadbackError(
                    f"{path}:{token.line}: {word} is used inside a block ending in {depth[-1]}")
            if previous not in STATEMENT_ENDS:
                raise ReadbackError(
                    f"{path}:{token.line}: {word} does not start a statement")
            instance, index = _instantiation(path, tokens, index)
            instances.append(instance)
        index += 1

    if module is not None:
        raise ReadbackError(f"{path}:{tokens[-1].line}: the file ends inside module {module}")
    if not found_top:
        raise ReadbackError(f"{path}:0: no module named {top}")

    lines = {}
    for instance in instances:
        if instance.name in lines:
            raise ReadbackError(
                f"{path}:{instance.line}: instance {instance.name} is also on line "
                f"{lines[instance.name]}")
        lines[instance.name] = instance.line
    return instances


def parse_listing(path, output):
    """Return {instance: master} from the output of odb_masters.py."""
    masters = {}
    ended = False
    for number, line in enumerate(output.splitlines(), 1):
        fields = line.split("\t")
        if fields[0] not in ("instance", "end"):
            continue
        if ended:
            raise ReadbackError(f"{path}: listing line {number} follows its end: {line!r}")
        if fields[0] == "instance" and len(fields) == 3 and fields[1] and fields[2]:
            if fields[1] in masters:
                raise ReadbackError(f"{path}: instance {fields[1]} is listed twice")
            masters[fields[1]] = fields[2]
        elif fields[0] == "end" and len(fields) == 2 and fields[1].isdigit():
            if int(fields[1]) != len(masters):
                raise ReadbackError(
                    f"{path}: the listing has {len(masters)} instances and says {fields[1]}")
            ended = True
        else:
            raise ReadbackError(f"{path}: cannot read listing line {number}: {line!r}")
    if not ended:
        raise ReadbackError(f"{path}: the listing has no end line")
    return masters


def database_masters(path, openroad="openroad"):
    """Return {instance: master} of an OpenDB database, as OpenROAD reads it."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such database")
    command = [openroad, "-no_splash", "-python", "-exit", str(LISTER), str(path)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ReadbackError(f"{path}: cannot run {openroad} ({error})") from None
    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines() or ["no output"]
        reason = next((line for line in lines if "what():" in line), lines[-1]).strip()
        raise ReadbackError(
            f"{path}: OpenROAD could not list the instances "
            f"(exit {result.returncode}, {reason})")
    return parse_listing(path, result.stdout)


def compare(expected, masters):
    """Return one report line for each check and the number that failed."""
    lines = []
    failures = 0
    for instance in expected:
        found = masters.get(instance.name)
        if found is None:
            lines.append(f"MISSING  {instance.name}  {instance.master} is not in the database")
            failures += 1
        elif found != instance.master:
            lines.append(f"SWAPPED  {instance.name}  {instance.master} expected, {found} found")
            failures += 1
        else:
            lines.append(f"ok       {instance.name}  {found}")

    names = {instance.name for instance in expected}
    for name, master in sorted(masters.items()):
        if master.startswith(CELL_PREFIX) and name not in names:
            lines.append(f"EXTRA    {name}  {master} is not in the RTL")
            failures += 1
    return lines, failures


def check(database, rtl, top, cells, openroad="openroad"):
    """Run the read-back and return its report lines and verdict."""
    expected = rtl_instances(rtl, top)
    if not cells:
        raise ReadbackError("no built cells given")
    used = {instance.master for instance in expected}
    unused = [cell for cell in cells if cell not in used]
    if unused:
        raise ReadbackError(f"{rtl}: no instance of {', '.join(unused)}")
    unbuilt = sorted(used - set(cells))
    if unbuilt:
        raise ReadbackError(f"{rtl}: {', '.join(unbuilt)} is not a built cell")

    masters = database_masters(database, openroad)
    lines, failures = compare(expected, masters)
    kept = sum(line.startswith("ok") for line in lines)
    others = sum(line.startswith("EXTRA") for line in lines)
    verdict = "PASS" if failures == 0 else "FAIL"
    report = [f"readback: {database} has {len(masters)} instances, and {rtl} "
              f"instantiates {len(expected)} nachain cells ({' '.join(cells)})"]
    report += [f"  {line}" for line in lines]
    report.append(f"readback: {verdict}, {kept} of {len(expected)} instances keep their "
                  f"master, and {others} nachain instances are not in the RTL")
    return report, failures == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("database", help="final OpenDB database (6_final.odb)")
    parser.add_argument("--rtl", required=True, help="RTL of the block")
    parser.add_argument("--top", required=True, help="top module of the RTL")
    parser.add_argument("--cells", required=True,
                        help="built cells, separated by spaces; the RTL must use each")
    parser.add_argument("--openroad", default="openroad", help="OpenROAD executable")
    args = parser.parse_args(argv)

    try:
        report, passed = check(args.database, args.rtl, args.top, args.cells.split(),
                               args.openroad)
    except ReadbackError as error:
        print(f"readback: FAIL, {error}")
        return 1
    print("\n".join(report))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
