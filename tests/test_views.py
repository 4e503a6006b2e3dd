from pathlib import Path

import pytest

from furdrv import views

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "views"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def test_lef_pins_are_read_with_their_side():
    size, pins = views.read_lef(CASES / "two_pins.lef", "demo")
    assert size == (20.0, 10.0)
    assert pins["VDD"]["use"] == "POWER" and pins["OUTP"]["direction"] == "OUTPUT"
    assert pins["OUTP"]["rects"] == [("met3", 19.0, 4.0, 20.0, 5.2)]
    assert views.side(pins["VDD"]["rects"][0], size) == "bottom"
    assert views.side(pins["OUTP"]["rects"][0], size) == "right"
    assert views.side(("met3", 5.0, 4.0, 6.0, 5.0), size) is None


@pytest.mark.parametrize("case, message", [
    ("no_end_library.lef", "END LIBRARY"),
    ("pin_without_use.lef", "no USE"),
    ("no_such.lef", "missing"),
])
def test_bad_lefs_fail(case, message):
    with pytest.raises(views.ViewError, match=message):
        views.read_lef(CASES / case, "demo")


def test_stub_keeps_supplies_apart():
    assert views.read_stub(CASES / "stub.v", "demo") == (["INP", "OUTP"], ["VDD"])


def test_macro_views_name_the_same_pins():
    size, pins = views.read_lef(ROOT / "build" / "lef" / "furdrv.lef", "furdrv")
    signals, supplies = views.read_stub(ROOT / "verilog" / "furdrv.v", "furdrv")
    ports = views.read_subckt_ports(ROOT / "ip" / "furdrv.spice", "furdrv")
    assert set(supplies) == set(SUPPLIES)
    assert sorted(signals + supplies) == sorted(ports) == sorted(pins)


def test_macro_pins_sit_on_the_boundary_on_their_layers():
    size, pins = views.read_lef(ROOT / "build" / "lef" / "furdrv.lef", "furdrv")
    for name, pin in pins.items():
        assert pin["use"] == SUPPLIES.get(name, pin["use"])
        if name not in SUPPLIES:
            assert pin["use"] in ("SIGNAL", "ANALOG"), name
        layer = "met4" if name in SUPPLIES else "met3"
        assert all(rect[0] == layer for rect in pin["rects"]), name
        assert any(views.side(rect, size) for rect in pin["rects"]), name
