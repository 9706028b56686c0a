"""read_access.py on a stand-in OpenDB block, for databases pin_access.tcl never writes.

read_access.py imports OpenROAD's odb module, which only `openroad -python`
provides. We load it with an empty odb module and then give read_rows a small
block of plain objects that answer the OpenDB calls it makes.
"""

import importlib.util
import sys
import types
from pathlib import Path
from types import SimpleNamespace

import pytest

from nachain.tracks import Count

ROOT = Path(__file__).resolve().parent.parent
READ_ACCESS = ROOT / "flow" / "pinaccess" / "read_access.py"
CELL = "nachain_test_1"
KIT = "kit_test_1"

# Tracks as in tests/cases/pinaccess/make_tracks.tcl
TRACKS = {"li1": (230, 460), "met1": (170, 340)}
ROWS = (170, 340)
LINES = 100


def stub(**results):
    """An object whose methods return the given values, whatever their arguments."""
    return SimpleNamespace(**{name: (lambda *_, value=value: value)
                              for name, value in results.items()})


@pytest.fixture(scope="module")
def read_access():
    saved = sys.modules.get("odb")
    sys.modules["odb"] = types.ModuleType("odb")
    try:
        spec = importlib.util.spec_from_file_location("read_access", READ_ACCESS)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        if saved is None:
            del sys.modules["odb"]
        else:
            sys.modules["odb"] = saved
    return module


def pin(master, name, use, shapes):
    """A master pin with its geometry, as (mterm, mpin)."""
    mterm = stub(getName=name, getSigType=use, getMaster=master)
    boxes = [stub(getTechLayer=stub(getName=layer), xMin=left, yMin=bottom, xMax=right,
                  yMax=top) for layer, left, bottom, right, top in shapes]
    mpin = stub(getGeometry=boxes, getMTerm=mterm)
    mterm.getMPins = lambda: [mpin]
    return mterm, mpin


def database(points):
    """An odb stand-in holding one R0 instance of CELL with signal pin A, and points."""

    # Masters and the instance
    cell = stub(getName=CELL, getWidth=1380, getHeight=2720)
    kit = stub(getName=KIT, getWidth=1380, getHeight=2720)
    a, a_pin = pin(cell, "A", "SIGNAL", [("li1", 150, 340, 310, 1360)])
    vpwr, vpwr_pin = pin(cell, "VPWR", "POWER", [("met1", 0, 2480, 1380, 2960)])
    kit_a, kit_a_pin = pin(kit, "A", "SIGNAL", [("li1", 150, 340, 310, 1360)])
    instance = stub(getMaster=cell, getOrient="R0", isPlaced=True,
                    getBBox=stub(xMin=0, yMin=0, xMax=1380, yMax=2720),
                    getITerms=[stub(getMTerm=a, getNet=stub()),
                               stub(getMTerm=vpwr, getNet=stub())])

    # Tracks
    layers = {name: stub(getName=name) for name in TRACKS}
    grids = {name: stub(getNumGridPatternsX=1, getGridPatternX=(origin, LINES, step),
                        getNumGridPatternsY=1, getGridPatternY=(ROWS[0], LINES, ROWS[1]))
             for name, (origin, step) in TRACKS.items()}
    tech = SimpleNamespace(findLayer=layers.get)

    # Access points from (master and pin, x, y, layer)
    mpins = {(CELL, "A"): a_pin, (CELL, "VPWR"): vpwr_pin, (KIT, "A"): kit_a_pin}
    access = [stub(getMPin=mpins[owner], getPoint=(x, y), getLayer=layers[layer])
              for owner, x, y, layer in points]

    block = stub(getInsts=[instance], getDb=stub(getTech=tech), getAccessPoints=access)
    block.findTrackGrid = lambda layer: grids[layer.getName()]
    db = stub(getChip=stub(getBlock=block))
    return SimpleNamespace(dbDatabase=stub(create=db), read_db=lambda db, path: None)


OWN_POINTS = [((CELL, "A"), 230, 510, "li1"), ((CELL, "A"), 235, 850, "li1")]


def read(read_access, monkeypatch, tmp_path, points):
    path = tmp_path / "pin_access.odb"
    path.write_bytes(b"")
    monkeypatch.setattr(read_access, "odb", database(points))
    return read_access.read_rows(path, CELL, "R0", set(), 1000)


def test_points_of_the_cell_are_counted(read_access, monkeypatch, tmp_path):
    rows = read(read_access, monkeypatch, tmp_path, OWN_POINTS)
    assert [(row.key, row.count) for row in rows] == [
        ((CELL, "A", "R0"), Count(1, 0, 1, frozenset({510})))]


@pytest.mark.parametrize("owner", [(KIT, "A"), (CELL, "VPWR")], ids=["other_master", "supply"])
def test_point_of_another_pin_fails(read_access, monkeypatch, tmp_path, owner):
    # Each stray point lies on the shape of A, so only its owner tells it apart.
    points = [*OWN_POINTS, (owner, 230, 850, "li1")]
    with pytest.raises(read_access.ReadError,
                       match=f"access point on {owner[0]}/{owner[1]}, which is not a signal "
                             f"pin of {CELL}"):
        read(read_access, monkeypatch, tmp_path, points)


def test_missing_min_points_fails(read_access, monkeypatch, tmp_path, capsys):
    path = tmp_path / "pin_access.odb"
    path.write_bytes(b"")
    monkeypatch.setattr(read_access, "odb", database(OWN_POINTS))
    table = tmp_path / "table.csv"
    arguments = [str(path), CELL, "R0", str(table)]
    with pytest.raises(SystemExit) as caught:
        read_access.main(arguments)
    assert caught.value.code == 2
    assert "the following arguments are required: --min-points" in capsys.readouterr().err
    assert not table.exists()

    # The same run with the option writes the table
    assert read_access.main([*arguments, "--min-points", "1000"]) == 0
    assert table.exists()
    assert f"read_access: {CELL}/A R0: li1 1, met1 0, off-grid 1" in capsys.readouterr().out
