"""Section resistors of the op-amp benches"""

import pytest

from robiq import section_resistors
from robiq.errors import MeasurementError

SEGMENTS = {
    "RAIN": ("ip", "sni", 42.05), "RAIP": ("in", "spi", 42.05),
    "RBIN": ("oip", "sni", 88.65), "RBIP": ("oin", "spi", 88.65),
    "RFIN": ("oqp", "sni", 13.34), "RFIP": ("oqn", "spi", 13.34),
    "RFQN": ("oin", "snq", 13.34), "RFQP": ("oip", "spq", 13.34),
    "RBSIN": ("oip", "rbsin_switch", 163.8), "RBSIP": ("oin", "rbsip_switch", 163.8),
    "RFSIN": ("oqp", "rfsin_switch", 88.6), "RFSIP": ("oqn", "rfsip_switch", 88.6),
    "RFSQN": ("oin", "rfsqn_switch", 88.6), "RFSQP": ("oip", "rfsqp_switch", 88.6),
}
SWITCH = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4"
SWITCHES = {"SBIN": ("sni", "rbsin_switch"), "SBIP": ("spi", "rbsip_switch"), "SFIN": ("sni", "rfsin_switch"),
            "SFIP": ("spi", "rfsip_switch"), "SFQN": ("snq", "rfsqn_switch"), "SFQP": ("spq", "rfsqp_switch")}
INVERTER = ["XMWP wide narrow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1",
            "XMWN wide narrow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1"]


def section_a2(skip=None, extra="", gate="wide"):
    """Return a section A2 netlist whose resistors are two segments each, with its switches on gate."""
    lines = ["* section",
             ".subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss"]
    lines += INVERTER
    lines += ["XOPI spi sni oip oin oip oin vcm ibias_i vdd vss opamp",
              "XOPQ spq snq oqp oqn oqp oqn vcm ibias_q vdd vss opamp"]
    for name, (first, last, length) in SEGMENTS.items():
        middle = "%s_middle" % name.lower()
        for index, (start, end) in enumerate(((first, middle), (middle, last))):
            line = "X%s_%d %s %s vss sky130_fd_pr__res_high_po_1p41 l=%g" % (name, index, start, end, length)
            if line != skip:
                lines.append(line)
    for name, (drain, source) in SWITCHES.items():
        lines.append("X%s %s %s %s vss %s" % (name, drain, gate, source, SWITCH))
    lines += [extra, ".ends section_a2"]
    return "\n".join(lines) + "\n"


FILTER = """* filter
.subckt filter ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss
XA2 ip in qp qn a2ip a2in a2qp a2qn t0 t1 t2 t3 t4 narrow vcm ibias1 ibias2 vdd vss section_a2
XA1 a2ip a2in a2qp a2qn a1ip a1in a1qp a1qn t0 t1 t2 t3 t4 narrow vcm ibias3 ibias4 vdd vss section_low
+ l_a=85.2 l_b=220.7 l_if=80.7 l_as=84.1
XB2 a1ip a1in a1qp a1qn b2ip b2in b2qp b2qn t0 t1 t2 t3 t4 narrow vcm ibias5 ibias6 vdd vss section_low
+ l_a=85.2 l_b=86.4 l_if=35.3
XB1 b2ip b2in b2qp b2qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias7 ibias8 vdd vss section_low
+ l_a=85.2 l_b=89.7 l_if=53.3
.ends filter
"""

SECTION = """* section
.subckt section_low ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss
+ l_a=80 l_b=224.6 l_if=79.1 l_as=80
XMWP wide narrow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMWN wide narrow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XCORE ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 wide narrow vcm ibias_i ibias_q vdd vss section_core
+ l_a={l_a} l_b={l_b} l_if={l_if} l_as={l_as}
.ends section_low

.subckt section_core ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 wide shift vcm ibias_i ibias_q vdd vss
+ l_a=1 l_b=1 l_if=1 l_as=1
XOPI spi sni oip oin oip oin vcm ibias_i vdd vss opamp
XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l={l_a}
XRAIP in spi vss sky130_fd_pr__res_high_po_1p41 l={l_a}
XRASIN ip rasin vss sky130_fd_pr__res_high_po_1p41 l={l_as}
XSAIN sni wide rasin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
XRASIP in rasip vss sky130_fd_pr__res_high_po_1p41 l={l_as}
XSAIP spi wide rasip vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
.ends section_core
"""


def test_segments_are_copied_as_written():
    text = section_resistors.include_text(section_a2(), FILTER, SECTION)
    print(text)
    assert (".subckt section_a2_rbin oip sni vss\n"
            "XRBIN_0 oip rbin_middle vss sky130_fd_pr__res_high_po_1p41 l=88.65\n"
            "XRBIN_1 rbin_middle sni vss sky130_fd_pr__res_high_po_1p41 l=88.65\n"
            ".ends section_a2_rbin") in text
    for name in SEGMENTS:
        assert ".subckt section_a2_%s " % name.lower() in text
    assert text.count("sky130_fd_pr__res_high_po_1p41") == 2 * len(SEGMENTS) + 4


def test_switches_take_the_phase_of_their_gate():
    text = section_resistors.include_text(section_a2(), FILTER, SECTION)
    assert (".subckt section_a2_sbin sni rbsin_switch vss wide narrow\n"
            "XSBIN sni wide rbsin_switch vss %s\n"
            ".ends section_a2_sbin") % SWITCH in text
    assert ".subckt next_section_sain sni rasin vss wide narrow\nXSAIN sni wide rasin vss" in text

    # a switch on narrow itself keeps that phase
    text = section_resistors.include_text(section_a2(gate="narrow"), FILTER, SECTION)
    assert "XSFIP spi narrow rfsip_switch vss" in text

    # the next section's switch on its core's port that takes narrow
    text = section_resistors.include_text(section_a2(), FILTER, SECTION.replace("XSAIN sni wide", "XSAIN sni shift"))
    assert "XSAIN sni narrow rasin vss" in text


def test_switch_on_an_unknown_gate_fails():
    with pytest.raises(MeasurementError, match="neither narrow nor its inverse"):
        section_resistors.include_text(section_a2(gate="vdd"), FILTER, SECTION)
    without_inverter = SECTION.replace("XMWP wide narrow vdd vdd", "XMWP wide vcm vdd vdd")
    with pytest.raises(MeasurementError, match="neither narrow nor its inverse"):
        section_resistors.include_text(section_a2(), FILTER, without_inverter)
    with pytest.raises(MeasurementError, match="not a transistor"):
        section_resistors.include_text(section_a2().replace("XSBIN sni wide rbsin_switch vss sky130_fd_pr__nfet_01v8_lvt",
                                                            "XSBIN sni wide rbsin_switch vss l=2"), FILTER, SECTION)


def test_next_section_takes_its_instance_lengths():
    text = section_resistors.include_text(section_a2(), FILTER, SECTION)
    assert (".subckt next_section_rain ip sni vss l_a=85.2 l_as=84.1 l_b=220.7 l_if=80.7\n"
            "XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l={l_a}\n"
            ".ends next_section_rain") in text
    assert "l_a=80 " not in text

    # a length that the section does not have fails
    with pytest.raises(MeasurementError, match="l_x"):
        section_resistors.include_text(section_a2(), FILTER.replace("l_as=84.1", "l_x=84.1"), SECTION)


def test_missing_segment_fails():
    broken = section_a2(skip="XRBIP_1 rbip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=88.65")
    with pytest.raises(MeasurementError, match="end net rbip_middle of RBIP"):
        section_resistors.include_text(broken, FILTER, SECTION)


def test_broken_chain_fails():
    broken = section_a2().replace("XRFIN_1 rfin_middle sni", "XRFIN_1 rfin_other sni")
    with pytest.raises(MeasurementError, match="does not continue"):
        section_resistors.include_text(broken, FILTER, SECTION)


def test_missing_resistor_fails():
    broken = "\n".join(line for line in section_a2().splitlines() if not line.startswith("XRFQP"))
    with pytest.raises(MeasurementError, match="no resistor RFQP"):
        section_resistors.include_text(broken, FILTER, SECTION)


def test_resistor_written_twice_fails():
    doubled = section_a2(extra="XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l=84.1")
    with pytest.raises(MeasurementError, match="both as one device and as segments"):
        section_resistors.include_text(doubled, FILTER, SECTION)


def test_unreadable_netlists_fail():
    with pytest.raises(MeasurementError, match="no .subckt section_a2"):
        section_resistors.include_text(section_a2().replace("section_a2", "section_b2"), FILTER, SECTION)
    with pytest.raises(MeasurementError, match="has no .ends"):
        section_resistors.include_text(section_a2().replace(".ends section_a2", ""), FILTER, SECTION)
    with pytest.raises(MeasurementError, match="not a resistor"):
        section_resistors.include_text(section_a2().replace("vss sky130_fd_pr__res_high_po_1p41 l=42.05", "vss l=42.05"),
                                       FILTER, SECTION)


def test_missing_file_fails_and_removes_the_old_include(tmp_path, monkeypatch):
    output = tmp_path / "out.spice"
    output.write_text("* old include\n")
    monkeypatch.setattr(section_resistors, "SECTION_A2", tmp_path / "section_a2.spice")
    with pytest.raises(MeasurementError, match="is missing"):
        section_resistors.write(output)
    assert section_resistors.main([str(output)]) == 1
    assert not output.exists()


def test_project_cells_give_the_include(tmp_path):
    output = tmp_path / "section_resistors.spice"
    section_resistors.write(output)
    text = output.read_text()
    assert text.count(".subckt ") == (len(section_resistors.SECTION_A2_RESISTORS) + len(section_resistors.SECTION_A2_SWITCHES)
                                      + len(section_resistors.NEXT_SECTION_RESISTORS) + len(section_resistors.NEXT_SECTION_SWITCHES))
    assert not list(tmp_path.glob("*.partial"))
