import pytest

from visnel.command_bench import signoff_environment


class BenchError(ValueError):
    pass


def test_missing_variables_are_named(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP not set"):
        signoff_environment("wake", BenchError, ["SIGNOFF_TEMP"])


def test_header_that_does_not_exist_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(BenchError, match="SIGNOFF_HEADER names .*missing.spice, which does not exist"):
        signoff_environment("model", BenchError)


def test_complete_environment_is_returned(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    values = signoff_environment("wake", BenchError)
    assert values["SIGNOFF_DIR"] == str(tmp_path) and values["SIGNOFF_HEADER"] == str(header)
