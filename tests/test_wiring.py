from pathlib import Path

import pytest

from ragtune import wiring

CASES = Path(__file__).parent / "cases" / "wiring"


def paths(low="cpole_lo_extracted.spice", high="cpole_hi_extracted.spice"):
    extracted = {"cpole_lo": CASES / low, "cpole_hi": CASES / high}
    schematics = {cell: CASES / f"{cell}_schematic.spice" for cell in ("cpole_lo", "cpole_hi", "replica")}
    return extracted, schematics


def test_wiring_sums_each_node_against_every_net_but_its_partner():
    loads = wiring.wiring(CASES / "cpole_lo_extracted.spice")
    assert loads["out_ip"] == pytest.approx(150e-15)
    assert loads["out_in"] == pytest.approx(0)
    assert loads["i"] == pytest.approx(50e-15)
    assert loads["out_qp"] == pytest.approx(20e-15)
    assert loads["out_qn"] == pytest.approx(10e-15)
    assert loads["q"] == pytest.approx(0)


def test_unit_prefixes():
    loads = wiring.wiring(CASES / "cpole_hi_extracted.spice")
    assert loads["out_in"] == pytest.approx(12e-15)
    assert loads["out_qp"] == pytest.approx(10e-15)
    assert loads["q"] == pytest.approx(3e-15)


def test_tail_width_counts_copies_and_continuation_lines():
    assert wiring.tail_width(CASES / "cpole_lo_schematic.spice") == pytest.approx(440)
    assert wiring.tail_width(CASES / "cpole_hi_schematic.spice") == pytest.approx(100)


def test_estimate_is_the_mean_per_unit_of_tail():
    loads = wiring.estimate(*paths())
    assert loads["out_ip"] == pytest.approx((150 / 440 + 40 / 100) / 2 * 100 * 1e-15)
    assert loads["out_in"] == pytest.approx((0 / 440 + 12 / 100) / 2 * 100 * 1e-15)
    assert loads["i"] == pytest.approx((50 / 440 + 0 / 100) / 2 * 100 * 1e-15)
    assert loads["q"] == pytest.approx((0 / 440 + 3 / 100) / 2 * 100 * 1e-15)


def test_write_sets_each_capacitor(tmp_path):
    schematic = tmp_path / "replica.sch"
    schematic.write_text("".join(f"C {{capa.sym}} 0 0 0 0 {{name=Cwire_{name} m=1 value=30f footprint=1206}}\n"
                                 for name in (*wiring.OUTPUTS, *wiring.PAIRS)))
    wiring.write({"out_ip": 42.7e-15, "out_in": 11.7e-15, "out_qp": 6e-15, "out_qn": 9e-15, "i": 20e-15, "q": 21e-15},
                 schematic)
    text = schematic.read_text()
    assert "name=Cwire_out_ip m=1 value=43f" in text
    assert "name=Cwire_out_in m=1 value=12f" in text
    assert "name=Cwire_q m=1 value=21f" in text
    assert "value=30f" not in text


def test_write_refuses_a_schematic_without_the_capacitor(tmp_path):
    schematic = tmp_path / "replica.sch"
    schematic.write_text("C {capa.sym} 0 0 0 0 {name=Cwire_out_ip m=1 value=30f}\n")
    with pytest.raises(wiring.WiringError):
        wiring.write({"out_ip": 1e-15, "out_in": 1e-15}, schematic)


@pytest.mark.parametrize("name", ["garbled_extracted.spice", "no_wiring_extracted.spice", "missing.spice"])
def test_bad_extraction_fails(name):
    with pytest.raises(wiring.WiringError):
        wiring.estimate(*paths(high=name))
