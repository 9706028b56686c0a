import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
READBACK = ROOT / "flow" / "showcase" / "readback.py"
CASES = ROOT / "tests" / "cases" / "showcase"
FIXTURES = ROOT / "tests" / "fixtures" / "showcase"
NETLIST = FIXTURES / "6_final.v"
RTL = FIXTURES / "showcase.v"
CELLS = "nachain_maj3m_1"

spec = importlib.util.spec_from_file_location("readback", READBACK)
readback = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readback)


def run_readback(database, rtl=RTL, cells=CELLS, openroad="openroad"):
    result = subprocess.run(
        [sys.executable, str(READBACK), str(database), "--rtl", str(rtl), "--top", "showcase",
         "--cells", cells, "--openroad", openroad],
        capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def database(tmp_path_factory):
    """The final netlist of the fixture run, linked into a fresh database."""
    target = tmp_path_factory.mktemp("showcase") / "6_final.odb"
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    subprocess.run(
        ["openroad", "-no_splash", "-python", "-exit", str(CASES / "build_odb.py"),
         str(NETLIST), "showcase", str(target), str(platform / "sky130_fd_sc_hd.tlef"),
         str(platform / "sky130_fd_sc_hd_merged.lef"), str(ROOT / "lef" / f"{CELLS}.lef")],
        check=True, capture_output=True)
    return target


def edited(database, tmp_path, *edit):
    target = tmp_path / "edited.odb"
    subprocess.run(
        ["openroad", "-no_splash", "-python", "-exit", str(CASES / "edit_odb.py"),
         str(database), str(target), *edit],
        check=True, capture_output=True)
    return target


# Final database read back

def test_true_netlist_passes(database):
    code, output = run_readback(database)
    assert code == 0, output
    for number in range(8):
        assert f"ok       maj3m_1_{number}  nachain_maj3m_1" in output
    assert output.splitlines()[-1] == (
        "readback: PASS, 8 of 8 instances keep their master, "
        "and 0 nachain instances are not in the RTL")


def test_swapped_master_fails(database, tmp_path):
    broken = edited(database, tmp_path, "swap", "maj3m_1_3", "sky130_fd_sc_hd__maj3_1")
    code, output = run_readback(broken)
    assert code == 1
    assert "SWAPPED  maj3m_1_3  nachain_maj3m_1 expected, sky130_fd_sc_hd__maj3_1 found" in output
    assert output.splitlines()[-1].startswith("readback: FAIL, 7 of 8 ")


def test_missing_instance_fails(database, tmp_path):
    broken = edited(database, tmp_path, "remove", "maj3m_1_5")
    code, output = run_readback(broken)
    assert code == 1
    assert "MISSING  maj3m_1_5  nachain_maj3m_1 is not in the database" in output
    assert output.splitlines()[-1].startswith("readback: FAIL, 7 of 8 ")


def test_extra_instance_fails(database, tmp_path):
    broken = edited(database, tmp_path, "add", "spare", "nachain_maj3m_1")
    code, output = run_readback(broken)
    assert code == 1
    assert "EXTRA    spare  nachain_maj3m_1 is not in the RTL" in output
    assert output.splitlines()[-1].endswith("and 1 nachain instances are not in the RTL")


def test_missing_database_fails(tmp_path):
    code, output = run_readback(tmp_path / "6_final.odb")
    assert code == 1
    assert output.startswith("readback: FAIL, ")
    assert "no such database" in output


@pytest.mark.parametrize("kind", ["empty", "text", "truncated"])
def test_garbled_database_fails(database, tmp_path, kind):
    content = {
        "empty": b"",
        "text": b"module showcase;\nendmodule\n",
        "truncated": database.read_bytes()[:database.stat().st_size // 2],
    }[kind]
    garbled = tmp_path / "6_final.odb"
    garbled.write_bytes(content)
    code, output = run_readback(garbled)
    assert code == 1
    assert output.startswith("readback: FAIL, ")
    assert "OpenROAD could not list the instances" in output


def test_missing_openroad_fails(database, tmp_path):
    code, output = run_readback(database, openroad=str(tmp_path / "openroad"))
    assert code == 1
    assert "cannot run" in output


# Expected instances from the RTL

def test_rtl_instances_of_the_fixture():
    instances = readback.rtl_instances(RTL, "showcase")
    assert [(i.name, i.master) for i in instances] == [
        (f"maj3m_1_{number}", "nachain_maj3m_1") for number in range(8)]


def test_instance_right_after_a_block():
    # The statement before the cell ends in the word end, which is also a name token.
    instances = readback.rtl_instances(CASES / "after_block.v", "showcase")
    assert [(i.name, i.master, i.line) for i in instances] == [("voter", "nachain_maj3m_1", 6)]


def test_showcase_uses_every_library_cell():
    library = tomllib.loads((ROOT / "signoff" / "nachain.toml").read_text())["library"]
    instances = readback.rtl_instances(ROOT / "flow" / "showcase" / "showcase.v", "showcase")
    assert sorted({i.master for i in instances}) == sorted(library["cells"])


@pytest.mark.parametrize("name, line, words", [
    ("generate_loop.v", 5, "nachain_maj3m_1 is used inside a block ending in end"),
    ("two_in_one.v", 2, "instance first of nachain_maj3m_1 is not followed by ';'"),
    ("parameters.v", 2, "cannot read this use of nachain_maj3m_1 as 'CELL NAME ('"),
    ("duplicate.v", 3, "instance voter is also on line 2"),
    ("submodule.v", 2, "nachain_maj3m_1 is used outside module showcase"),
    ("macro.v", 1, "cannot read directive `define"),
    ("escaped.v", 2, "cannot read escaped name \\nachain_maj3m_1"),
    ("open_comment.v", 2, "block comment without an end"),
    ("other_top.v", 0, "no module named showcase"),
    ("no_such_file.v", 0, "cannot read the RTL"),
])
def test_unreadable_rtl(name, line, words):
    path = CASES / name
    with pytest.raises(readback.ReadbackError) as error:
        readback.rtl_instances(path, "showcase")
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert words in str(error.value)


@pytest.mark.parametrize("name, words", [
    ("no_voter.v", "no instance of nachain_maj3m_1"),
    ("unbuilt.v", "nachain_dicelat_1 is not a built cell"),
])
def test_rtl_against_built_cells(database, name, words):
    code, output = run_readback(database, rtl=CASES / name)
    assert code == 1
    assert output.startswith("readback: FAIL, ")
    assert words in output


# OpenROAD's listing

@pytest.mark.parametrize("listing, words", [
    ("instance\ta\tcell_a\n", "no end line"),
    ("instance\ta\tcell_a\nend\t2\n", "has 1 instances and says 2"),
    ("instance\ta\n", "cannot read listing line 1"),
    ("instance\ta\tcell_a\ninstance\ta\tcell_b\nend\t2\n", "instance a is listed twice"),
    ("end\t0\ninstance\ta\tcell_a\n", "follows its end"),
])
def test_bad_listing(listing, words):
    with pytest.raises(readback.ReadbackError, match=words):
        readback.parse_listing("test.odb", listing)


def test_listing_skips_tool_messages():
    listing = "[WARNING ORD-0039] .openroad ignored with -python\ninstance\ta\tcell_a\nend\t1\n"
    assert readback.parse_listing("test.odb", listing) == {"a": "cell_a"}
