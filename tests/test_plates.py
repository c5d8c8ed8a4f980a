"""Plate coupling of the section's banks"""

import pytest

from robiq import plates
from robiq.errors import MeasurementError

# Typical kit values: 2 fF/um^2, 0.19 fF/um, plates 25 nm narrower
KIT = plates.Kit(2.0e-15, 0.19e-15, -0.025)
UNIT_F = 2.0e-15 * 11.005 ** 2 + 0.19e-15 * 4 * 11.005

SCHEMATIC = """* section fragment
XBIN sni oip t0 t1 t2 t3 t4 vss cap_bank
XBIP spi oin t0 t1 t2 t3 t4 vss cap_bank
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss
+ cap_bank
"""

BANKS = {"xbin": ("sni", "oip"), "xbip": ("spi", "oin"), "xbqn": ("snq", "oqp"), "xbqp": ("spq", "oqn")}


def fragment(extra_fixed_f=0.0, drop=None):
    """Return an extracted fragment: two fixed units and one unit a bit in each bank.

    The fixed plates couple by 1 fF plus extra_fixed_f, and bit b by (b + 1) * 0.1 fF.
    """
    lines = ["* section_a2, extracted by Magic", ".subckt section_a2 ip in qp qn oip oin oqp oqn"]
    for bank, (top, bottom) in BANKS.items():
        for unit in range(2):
            lines.append("X%s_f%d %s %s %s l=11.03 w=11.03" % (bank, unit, top, bottom, plates.MIM))
        lines.append("C%s_f %s %s %gf" % (bank, bottom, top, 1.0 + extra_fixed_f * 1e15))
        for bit in range(5):
            net = "%s_u%d" % (bank, bit)
            if net == drop:
                continue
            lines.append("X%s_%d %s %s %s\n+ l=11.03 w=11.03" % (bank, bit, net, bottom, plates.MIM))
            lines.append("C%s_%d %s %s %.3ge-15" % (bank, bit, net, bottom, (bit + 1) * 0.1))
    # coupling to another net is not plate coupling
    lines.append("Cother sni vss 5f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_unit_matches_the_kit_model():
    assert KIT.capacitance(11.03, 11.03) == pytest.approx(250.58e-15, rel=1e-4)


def test_groups_and_codes_of_a_known_fragment():
    banks = plates.measure(fragment(), SCHEMATIC, KIT)
    assert sorted(banks) == sorted(BANKS)
    groups = banks["xbqp"]["groups"]
    assert groups["fixed"]["units"] == 2
    assert groups["fixed"]["mim"] == pytest.approx(2 * UNIT_F)
    assert groups["fixed"]["parasitic"] == pytest.approx(1e-15)
    assert groups[3]["parasitic"] == pytest.approx(0.4e-15)

    # code 16 adds bit 4, code 31 every bit
    assert plates.at_code(groups, 0) == pytest.approx((2 * UNIT_F, 1.0e-15))
    assert plates.at_code(groups, 16) == pytest.approx((3 * UNIT_F, 1.5e-15))
    assert plates.at_code(groups, 31) == pytest.approx((7 * UNIT_F, 2.5e-15))


def test_report_gives_the_worst_ratio(capsys):
    worst = plates.report(plates.measure(fragment(), SCHEMATIC, KIT))
    assert worst == pytest.approx(100 * 1e-15 / (2 * UNIT_F), rel=1e-3)
    assert "bank xbin, sni to oip" in capsys.readouterr().out


def test_absent_bank_net_fails():
    with pytest.raises(MeasurementError, match="xbip_u2"):
        plates.measure(fragment(drop="xbip_u2"), SCHEMATIC, KIT)


def test_schematic_without_four_banks_fails():
    with pytest.raises(MeasurementError, match="3 cap_bank"):
        plates.measure(fragment(), "\n".join(SCHEMATIC.splitlines()[:4]), KIT)


def test_missing_netlist_fails(tmp_path, capsys):
    assert plates.main([str(tmp_path / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_limit_fails_a_coupled_bank(tmp_path, monkeypatch):
    monkeypatch.setattr(plates, "read_kit", lambda: KIT)
    netlist = tmp_path / "section.spice"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    netlist.write_text(fragment())
    assert plates.main([str(netlist), "--schematic", str(schematic), "--max-percent", "1"]) == 0
    netlist.write_text(fragment(extra_fixed_f=10e-15))
    assert plates.main([str(netlist), "--schematic", str(schematic), "--max-percent", "1"]) == 1


def test_kit_values_read_from_the_kit():
    kit = plates.read_kit()
    assert kit.capacitance(11.03, 11.03) == pytest.approx(250.58e-15, rel=1e-3)
