import os
import sys
from pathlib import Path

import pytest


@pytest.fixture
def cases():
    return Path(__file__).parent / "cases"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """Makes the run folder, header and netlist that signoff names to a bench command; returns the folder."""
    def make(netlist_text):
        run = tmp_path / "run"
        run.mkdir()
        (run / "header.spice").write_text("* corner header\n")
        (run / "cells.spice").write_text(netlist_text)
        monkeypatch.setenv("SIGNOFF_DIR", str(run))
        monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
        return run
    return make


@pytest.fixture
def fake_simulator(tmp_path, monkeypatch):
    """Puts a Python script first on PATH as ngspice; {python} in it names this interpreter."""
    def make(script):
        tools = tmp_path / "bin"
        tools.mkdir()
        simulator = tools / "ngspice"
        simulator.write_text(script.replace("{python}", sys.executable))
        simulator.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return make
