import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("faults_toml", ROOT / "tests" / "faults" / "faults_toml.py")
faults_toml = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(faults_toml)

BODY = "--- a/x.py\n+++ b/x.py\n@@ -10,4 +10,4 @@\n context\n context\n-old\n+new\n context\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "tests" / "faults").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(faults_toml, "ROOT", tmp_path)
    monkeypatch.setattr(faults_toml, "FAULTS", tmp_path / "tests" / "faults")
    monkeypatch.setattr(faults_toml, "OUTPUT", tmp_path / "signoff" / "nachain.faults.toml")
    monkeypatch.setattr(faults_toml, "MUTANTS", tmp_path / "tests" / "mutants.md")
    return tmp_path


def write(project, name, text):
    (project / "tests" / "faults" / f"{name}.patch").write_text(text)


def test_entries(project):
    write(project, "b_caught", "deliberate test bug: a flipped check\n"
          "caught by: tests/test_x.py::test_y[model floor]\n" + BODY)
    write(project, "a_missed", "deliberate test bug: a dropped encoding\n"
          "caught by: none (listed miss)\n" + BODY)
    assert faults_toml.main([]) == 0
    faults = tomllib.loads(faults_toml.OUTPUT.read_text())["fault"]

    # Sorted by patch name
    assert [fault["name"] for fault in faults] == ["a_missed", "b_caught"]
    missed, caught = faults
    assert missed["command"].endswith(" tests") and missed["says"] == "failed"
    assert caught["patch"] == "tests/faults/b_caught.patch"
    assert caught["command"].endswith(" 'tests/test_x.py::test_y[model floor]'")
    assert caught["says"] == "FAILED tests/test_x.py::test_y[model floor]"
    assert faults_toml.misses() == ["a_missed"]

    mutants = faults_toml.MUTANTS.read_text()
    assert "| a_missed | a dropped encoding | x.py:12 | **miss** |" in mutants
    assert "| b_caught | a flipped check | x.py:12 | `tests/test_x.py::test_y[model floor]` |" in mutants
    assert "1 of 2 planted faults are caught." in mutants

    assert faults_toml.main(["--check"]) == 0
    write(project, "c_new", "deliberate test bug: another\ncaught by: tests/test_x.py::test_z\n" + BODY)
    assert faults_toml.main(["--check"]) == 1


def test_layout_fault_builds(project):
    write(project, "a_views", "deliberate test bug: a moved pin\ncaught by: signoff lvs\n" + BODY)
    write(project, "b_one_cell", "deliberate test bug: a cut ring\ncaught by: signoff spec:row\n"
          "build: make build/gds/cell.gds\n" + BODY)
    assert faults_toml.main([]) == 0
    views, one_cell = tomllib.loads(faults_toml.OUTPUT.read_text())["fault"]
    assert (views["build"], views["fails"]) == ("make views", "lvs")
    assert (one_cell["build"], one_cell["fails"]) == ("make build/gds/cell.gds", "spec:row")
    assert "| b_one_cell | a cut ring | x.py:12 | `signoff spec:row` |" in faults_toml.MUTANTS.read_text()


@pytest.mark.parametrize("text, words", [
    ("caught by: tests/test_x.py::test_y\n" + BODY, "first two lines"),
    ("deliberate test bug: a fault\ncaught by: signoff lvs\nbuild: \n" + BODY, "no command named"),
    ("deliberate test bug: a fault\ncaught by: tests/test_x.py::test_y\nbuild: make x\n" + BODY,
     "only a fault that signoff catches"),
    ("deliberate test bug: a fault\n" + BODY, "first two lines"),
    ("deliberate test bug: a fault\n", "first two lines"),
    ("deliberate test bug: a fault\ncaught by: \n" + BODY, "no test named"),
    ("deliberate test bug: a fault\ncaught by: tests/test_x.py::test_y\n--- a/x.py\n", "no changed line"),
])
def test_bad_header(project, capsys, text, words):
    write(project, "bad", text)
    assert faults_toml.main([]) == 1
    assert words in capsys.readouterr().err
    assert not faults_toml.OUTPUT.exists()


def test_no_patches(project, capsys):
    assert faults_toml.main([]) == 1
    assert "no patches" in capsys.readouterr().err


def test_committed_file_is_current():
    assert faults_toml.main(["--check"]) == 0
