"""Fixtures that several test modules share."""

import os
import sys
from pathlib import Path

import pytest

from nachain.generate import read_record, replay
from nachain.netlist import read_cell
from nachain.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def maj3m_1_replayed():
    """nachain_maj3m_1 replayed from its committed record, as make builds it."""
    name = "nachain_maj3m_1"
    rules = load_rules()
    subckt = read_cell(ROOT / "cells" / name / f"{name}.cdl", name)
    path = ROOT / "cells" / name / "trial.toml"
    return rules, subckt, replay(rules, subckt, read_record(path, name), path)


# A stand-in ngspice for the session's failure tests. It echoes markers, answers
# each command that starts with a key of replies with its value, and exits at a
# reply of None.
STAND_IN = """#!{python}
import sys

replies = {replies!r}
for line in sys.stdin:
    command = line.strip()
    if command == "quit":
        break
    if command.startswith("echo "):
        print(command[5:], flush=True)
        continue
    for start, reply in replies.items():
        if command.startswith(start):
            if reply is None:
                sys.exit(1)
            print(reply, end="", flush=True)
"""


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """A function that puts a stand-in ngspice, or the given script, first on PATH."""
    def put(replies, text=None):
        programs = tmp_path / "bin"
        programs.mkdir(exist_ok=True)
        program = programs / "ngspice"
        program.write_text(text or STAND_IN.format(python=sys.executable, replies=replies))
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    return put
