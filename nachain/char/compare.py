"""Our cells beside their kit counterparts, from the committed Liberty files only.

For each corner the report reads lib/nachain__CORNER.lib and
lib/kit_reference__CORNER.lib. The kit cells were characterised on the kit's
slew and load indices 2, 4 and 6, so every ratio of ours to the kit's is taken
at those nine points, and the report gives each at its worst with the point
named. Leakage and capacitance have one value per cell or pin.
"""

import argparse
import csv
import io
import sys
from dataclasses import dataclass
from pathlib import Path

from .read_liberty import LibertyError, read, table

GENERATOR = "python -m nachain.char.compare"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
PAIRS = (("nachain_maj3m_1", "sky130_fd_sc_hd__maj3_1"),
         ("nachain_dicelat_1", "sky130_fd_sc_hd__dlxtp_1"),
         ("nachain_tmrlat_1", "sky130_fd_sc_hd__dlxtp_1"))

# Cells held to the kit's delay, energy and capacitance. The latches are not,
# because hardening costs devices by design.
SIZED = ("nachain_maj3m_1",)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


@dataclass(frozen=True)
class Ratio:
    corner: str
    cell: str
    kit: str
    quantity: str
    ratio: float
    ours: float
    theirs: float
    slew: float = None
    load: float = None

    def point(self):
        if self.slew is None:
            return ""
        return f"{self.slew:g} ns, {self.load:g} pF"


def _cells(path):
    try:
        library = read(Path(path).read_text(), str(path))
    except OSError as error:
        raise LibertyError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})")
    return {cell.name: cell for cell in library.subgroups("cell")}


def _number(group, name, where):
    value = group.attribute(name)
    if value is None:
        raise LibertyError(f"{where}: no {name}")
    return float(value)


def _output(cell):
    outputs = [pin for pin in cell.subgroups("pin") if pin.attribute("direction") == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"{cell.name}: expected one output pin")
    return outputs[0]


def _tables(pin, group_kind, kinds):
    found = {}
    for group in pin.subgroups(group_kind):
        related = group.attribute("related_pin")
        for kind in kinds:
            for item in group.subgroups(kind):
                found[(related, kind)] = table(item)
    return found


def worst(corner, cell, kit, quantity, ours, theirs):
    """The greatest ratio of ours to theirs over the kit table's points."""
    our_slews, our_loads, our_values = ours
    kit_slews, kit_loads, kit_values = theirs
    best = None
    for i, slew in enumerate(kit_slews):
        for j, load in enumerate(kit_loads):
            try:
                mine = our_values[_index(our_slews, slew)][_index(our_loads, load)]
            except ValueError:
                raise LibertyError(f"{cell} {quantity}: no entry at {slew} ns, {load} pF") from None
            other = kit_values[i][j]
            if other <= 0:
                raise LibertyError(f"{kit} {quantity}: the value at {slew} ns, {load} pF is "
                                   f"{other}, which gives no ratio")
            ratio = Ratio(corner, cell, kit, quantity, mine / other, mine, other, slew, load)
            if best is None or ratio.ratio > best.ratio:
                best = ratio
    return best


def _index(values, value):
    for index, item in enumerate(values):
        if abs(item - value) <= 1e-6 * max(abs(value), 1e-12):
            return index
    raise ValueError(value)


def ratios(corner, cell_name, ours, kit_name, theirs):
    found = []
    area = Ratio(corner, cell_name, kit_name, "area", 0, _number(ours, "area", cell_name),
                 _number(theirs, "area", kit_name))
    found.append(Ratio(corner, cell_name, kit_name, "area", area.ours / area.theirs, area.ours,
                       area.theirs))
    for group_kind, kinds in (("timing", TABLES), ("internal_power", POWER)):
        mine = _tables(_output(ours), group_kind, kinds)
        other = _tables(_output(theirs), group_kind, kinds)
        for key in sorted(other):
            if key not in mine:
                raise LibertyError(f"{cell_name}: no {key[1]} table of {key[0]}")
            found.append(worst(corner, cell_name, kit_name, f"{key[0]} {key[1]}", mine[key],
                               other[key]))
    kit_pins = {pin.name: pin for pin in theirs.subgroups("pin")}
    for pin in ours.subgroups("pin"):
        if pin.attribute("direction") != "input":
            continue
        if pin.name not in kit_pins:
            raise LibertyError(f"{kit_name} has no pin {pin.name}")
        mine = _number(pin, "capacitance", f"{cell_name} {pin.name}")
        other = _number(kit_pins[pin.name], "capacitance", f"{kit_name} {pin.name}")
        found.append(Ratio(corner, cell_name, kit_name, f"{pin.name} capacitance",
                           mine / other, mine, other))
    mine = _number(ours, "cell_leakage_power", cell_name)
    other = _number(theirs, "cell_leakage_power", kit_name)
    found.append(Ratio(corner, cell_name, kit_name, "leakage", mine / other, mine, other))
    return found


def summary(found, cell):
    """The worst delay, energy and capacitance ratio of a cell over corners."""
    groups = {"delay": ("cell_rise", "cell_fall"), "energy": POWER, "capacitance": ("capacitance",)}
    result = {}
    for name, words in groups.items():
        chosen = [ratio for ratio in found if ratio.cell == cell
                  and ratio.quantity.split()[-1] in words]
        if not chosen:
            raise LibertyError(f"{cell}: no {name} ratio")
        result[name] = max(chosen, key=lambda ratio: ratio.ratio)
    return result


SIZING = "sizing"


def sizing_findings(found, pending):
    """Problems with the pending rows of ratios that must be at most 1.00.

    Each worst delay, energy and capacitance ratio of a voter above 1.00 needs
    a row sizing:CELL:NAME whose reason gives the ratio to two decimals, and a
    ratio at or below 1.00 must have no such row. pending maps keys to reasons.
    """
    problems = []
    for cell in SIZED:
        for name, ratio in summary(found, cell).items():
            key = f"{SIZING}:{cell}:{name}"
            figure = f"{ratio.ratio:.2f}"
            if ratio.ratio > 1.0:
                reason = pending.get(key)
                if reason is None:
                    problems.append(f"{cell} {name} ratio {figure} has no row {key}")
                elif figure not in reason.split():
                    problems.append(f"the reason of {key} does not give {figure}")
            elif key in pending:
                problems.append(f"{cell} {name} ratio {figure} is met; remove the row {key}")
    return problems


def read_pending(text):
    rows = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def report(lib_dir):
    found = []
    for corner in CORNERS:
        ours = _cells(Path(lib_dir) / f"nachain__{corner}.lib")
        theirs = _cells(Path(lib_dir) / f"kit_reference__{corner}.lib")
        for cell, kit in PAIRS:
            for name, cells in ((cell, ours), (kit, theirs)):
                if name not in cells:
                    raise LibertyError(f"{lib_dir}: no {name} at {corner}")
            found += ratios(corner, cell, ours[cell], kit, theirs[kit])
    return found


def markdown(found, source):
    lines = [f"Generated by {GENERATOR} from {source}/*.lib; do not edit.", "",
             "# Our cells beside the kit's", "",
             "Each ratio is ours over the kit's, from the committed Liberty files. Table "
             "ratios are the greatest over the kit's slew and load indices 2, 4 and 6, at "
             "the point named.", ""]
    for cell, kit in PAIRS:
        worst_of = summary(found, cell)
        lines += [f"## {cell} beside {kit}", "",
                  "| worst | ratio | corner | quantity | point |", "|---|---|---|---|---|"]
        for name, ratio in worst_of.items():
            lines.append(f"| {name} | {ratio.ratio:.2f} | {ratio.corner} | {ratio.quantity} | "
                         f"{ratio.point()} |")
        lines += ["", "| corner | quantity | ratio | ours | kit | point |",
                  "|---|---|---|---|---|---|"]
        for ratio in found:
            if ratio.cell == cell:
                lines.append(f"| {ratio.corner} | {ratio.quantity} | {ratio.ratio:.3f} | "
                             f"{ratio.ours:.5g} | {ratio.theirs:.5g} | {ratio.point()} |")
        lines.append("")
    lines += ["Only nachain_maj3m_1 is held to ratios of at most 1.00. The latches are set "
              "beside sky130_fd_sc_hd__dlxtp_1 for scale, because hardening costs devices by "
              "design.", ""]
    return "\n".join(lines)


def table_csv(found, source):
    out = io.StringIO()
    out.write(f"# Generated by {GENERATOR} from {source}/*.lib; do not edit.\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["corner", "cell", "kit", "quantity", "ratio", "ours", "kit_value",
                     "slew_ns", "load_pf"])
    for ratio in found:
        writer.writerow([ratio.corner, ratio.cell, ratio.kit, ratio.quantity,
                         f"{ratio.ratio:.4f}", f"{ratio.ours:.6g}", f"{ratio.theirs:.6g}",
                         "" if ratio.slew is None else f"{ratio.slew:g}",
                         "" if ratio.load is None else f"{ratio.load:g}"])
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--out-dir", default="build/reports")
    args = parser.parse_args(argv)
    try:
        found = report(args.lib_dir)
        out = Path(args.out_dir)
        out.mkdir(parents=True, exist_ok=True)
        (out / "kit_comparison.md").write_text(markdown(found, args.lib_dir))
        (out / "kit_comparison.csv").write_text(table_csv(found, args.lib_dir))
    except LibertyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"compare: wrote {out / 'kit_comparison.md'} and {out / 'kit_comparison.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
