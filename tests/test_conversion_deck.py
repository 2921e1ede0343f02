#-------------------------------------------------------------------------------
# test_conversion_deck.py   how the conversion deck writer reads an ngspice run
#-------------------------------------------------------------------------------
# A stand-in ngspice on PATH prints the deck's figures on its output stream and,
# where a case asks for it, a stop on its error stream, as ngspice 45 does.
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import conversion_deck  # noqa: E402


def stand_in(folder, error_line):
    names = conversion_deck.figure_names()
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    figures = "\n".join(f"echo '{name} = 1.0'" for name in names)
    script.write_text("#!/bin/sh\n" + figures + "\n"
                      + (f"echo '{error_line}' >&2\n" if error_line else "") + "exit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


@pytest.fixture
def environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* stand-in netlist\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_figures_are_read_from_the_output_stream(environment, monkeypatch):
    bin_folder = stand_in(environment, None)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    figures = conversion_deck.convert(environment / "run", "* header", "test", 2.0)
    assert figures["code"] == 1.0
    assert (environment / "run" / "run.err").exists()


def test_a_stop_on_the_error_stream_fails_the_run(environment, monkeypatch):
    line = ("doAnalyses: TRAN:  Timestep too small; time = 4.52207e-06, "
            "timestep = 6.25e-21: cause unrecorded.")
    bin_folder = stand_in(environment, line)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(conversion_deck.DeckError, match="Timestep too small"):
        conversion_deck.convert(environment / "run", "* header", "test", 2.0)
