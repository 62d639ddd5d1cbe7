# Tests of the benches' shared settings
import pytest

from gridtmrgen.benches import bench


class Refused(Exception):
    pass


def test_setting(signoff_environment):
    corner, vdd, folder, header, netlist, kit = bench.setting(Refused)
    assert (corner, vdd) == ("tt", 3.3)
    assert kit == signoff_environment / "pdk" / "ihp-sg13g2"


def test_setting_without_header(signoff_environment):
    (signoff_environment / "header.spice").unlink()
    with pytest.raises(Refused, match="no model header"):
        bench.setting(Refused)


def test_setting_without_netlist_file(signoff_environment):
    (signoff_environment / "cells.spice").unlink()
    with pytest.raises(Refused, match="no netlist"):
        bench.setting(Refused)


def test_setting_without_netlist(signoff_environment, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(Refused, match="SIGNOFF_NETLIST not set"):
        bench.setting(Refused)


def test_setting_with_garbled_supply(signoff_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    with pytest.raises(Refused, match="SIGNOFF_VDD is not a number"):
        bench.setting(Refused)


def test_setting_on_another_kit(signoff_environment, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(signoff_environment / "nokit"))
    with pytest.raises(Refused, match="no kit's .spiceinit"):
        bench.setting(Refused)


def test_parse_explains_an_error_line():
    text = "a = 1.5\nmeas tran b failed!\n"
    with pytest.raises(Refused, match="b never crossed"):
        bench.parse(text, ["a"], Refused, lambda line: "b never crossed" if " b " in line else None)
    with pytest.raises(Refused, match="ngspice reported: meas tran b failed!"):
        bench.parse(text, ["a"], Refused)


def test_parse_twice_missing_and_garbled():
    with pytest.raises(Refused, match="gave a twice"):
        bench.parse("a = 1\na = 2\n", ["a"], Refused)
    with pytest.raises(Refused, match="no value for b"):
        bench.parse("a = 1\n", ["a", "b"], Refused)
    with pytest.raises(Refused, match="cannot read"):
        bench.parse("a = 1.2.3x\n", ["a"], Refused)
    assert bench.parse("a = -1.5e-12\n", ["a"], Refused) == {"a": -1.5e-12}
