"""Plate coupling of the section's banks and the op-amp's capacitors"""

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


OPAMP_SCHEMATIC = """* op-amp fragment
.subckt opamp inp inn outp outn sensep sensen vcm ibias vdd vss
XCF1 loadgate firstn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC1 zerop outp sky130_fd_pr__cap_mim_m3_1
+ w=42 l=42
XCSL slow vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends opamp
.subckt other a b
XCX a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends other
"""


def opamp_fragment(coupling_f=None, side=42):
    """Return an extracted op-amp fragment, each capacitor's plates coupled by the given capacitance."""
    coupling_f = coupling_f or {"XCF1": 1e-15, "XCC1": 0.5e-15, "XCSL": 5e-15}
    lines = ["* opamp, extracted by Magic", ".subckt opamp inp inn outp outn sensep sensen vcm ibias vdd vss",
             "X0 loadgate firstn %s l=17 w=17" % plates.MIM,
             "X1 zerop outp %s l=%g w=%g" % (plates.MIM, side, side),
             "X2 slow vss %s l=32 w=32" % plates.MIM,
             "C0 firstn loadgate %gf" % (coupling_f["XCF1"] * 1e15),
             "C1 outp zerop %gf" % (coupling_f["XCC1"] * 1e15),
             "C2 slow vss %gf" % (coupling_f["XCSL"] * 1e15),
             "C3 outp vss 40f",
             ".ends"]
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


def write_inputs(tmp_path, section_text, opamp_text):
    """Write both extractions and both schematics, and return the arguments that name them."""
    paths = {}
    for name, text in (("section", section_text), ("schematic", SCHEMATIC), ("opamp", opamp_text),
                       ("opamp_schematic", OPAMP_SCHEMATIC)):
        paths[name] = tmp_path / ("%s.spice" % name)
        paths[name].write_text(text)
    return [str(paths["section"]), "--schematic", str(paths["schematic"]), "--opamp", str(paths["opamp"]),
            "--opamp-schematic", str(paths["opamp_schematic"]), "--max-percent", "1"]


def test_limit_fails_a_coupled_bank(tmp_path, monkeypatch):
    monkeypatch.setattr(plates, "read_kit", lambda: KIT)
    assert plates.main(write_inputs(tmp_path, fragment(), opamp_fragment())) == 0
    assert plates.main(write_inputs(tmp_path, fragment(extra_fixed_f=10e-15), opamp_fragment())) == 1


def test_opamp_capacitors_of_a_known_fragment():
    capacitors = {c["name"]: c for c in plates.measure_opamp(opamp_fragment(), OPAMP_SCHEMATIC, KIT)}
    assert sorted(capacitors) == ["XCC1", "XCF1", "XCSL"]
    assert capacitors["XCF1"]["top"] == "loadgate" and capacitors["XCF1"]["bottom"] == "firstn"
    assert capacitors["XCC1"]["mim"] == pytest.approx(KIT.capacitance(42, 42))
    assert capacitors["XCC1"]["parasitic"] == pytest.approx(0.5e-15)
    # coupling to another net is no plate coupling
    assert capacitors["XCSL"]["parasitic"] == pytest.approx(5e-15)


def test_report_gives_the_worst_opamp_ratio(capsys):
    worst = plates.report_opamp(plates.measure_opamp(opamp_fragment(), OPAMP_SCHEMATIC, KIT))
    # the slow-path capacitor's 5 fF is the largest share
    assert worst == pytest.approx(100 * 5e-15 / KIT.capacitance(32, 32), rel=1e-6)
    assert "XCF1" in capsys.readouterr().out


def test_limit_fails_a_coupled_opamp_capacitor(tmp_path, monkeypatch):
    monkeypatch.setattr(plates, "read_kit", lambda: KIT)
    # 4.5 % across the Miller capacitor, as the kit generator's full landing extracts
    coupled = opamp_fragment({"XCF1": 1e-15, "XCC1": 0.045 * KIT.capacitance(42, 42), "XCSL": 5e-15})
    assert plates.main(write_inputs(tmp_path, fragment(), coupled)) == 1


def test_opamp_capacitor_of_another_size_fails():
    with pytest.raises(MeasurementError, match="XCC1 is drawn 40 by 40"):
        plates.measure_opamp(opamp_fragment(side=40), OPAMP_SCHEMATIC, KIT)


def test_absent_opamp_capacitor_fails():
    text = "\n".join(line for line in opamp_fragment().splitlines() if not line.startswith("X1 "))
    with pytest.raises(MeasurementError, match="XCC1: 0 MIM devices from zerop to outp"):
        plates.measure_opamp(text, OPAMP_SCHEMATIC, KIT)


def test_missing_opamp_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plates, "read_kit", lambda: KIT)
    arguments = write_inputs(tmp_path, fragment(), opamp_fragment())
    arguments[arguments.index("--opamp") + 1] = str(tmp_path / "none.spice")
    assert plates.main(arguments) == 1
    assert "none.spice is missing" in capsys.readouterr().err


def test_kit_values_read_from_the_kit():
    kit = plates.read_kit()
    assert kit.capacitance(11.03, 11.03) == pytest.approx(250.58e-15, rel=1e-3)
