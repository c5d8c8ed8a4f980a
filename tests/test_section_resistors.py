"""Section resistors of the op-amp benches"""

import pytest

from robiq import section_resistors
from robiq.errors import MeasurementError

SEGMENTS = {
    "RAIN": ("ip", "sni", 42.05), "RAIP": ("in", "spi", 42.05),
    "RBIN": ("oip", "sni", 88.65), "RBIP": ("oin", "spi", 88.65),
    "RFIN": ("oqp", "sni", 13.34), "RFIP": ("oqn", "spi", 13.34),
    "RFQN": ("oin", "snq", 13.34), "RFQP": ("oip", "spq", 13.34),
}


def section_a2(skip=None, extra=""):
    """Return a section A2 netlist whose resistors are two segments each."""
    lines = ["* section", ".subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss",
             "XOPI spi sni oip oin oip oin vcm ibias_i vdd vss opamp",
             "XOPQ spq snq oqp oqn oqp oqn vcm ibias_q vdd vss opamp"]
    for name, (first, last, length) in SEGMENTS.items():
        middle = "%s_middle" % name.lower()
        for index, (start, end) in enumerate(((first, middle), (middle, last))):
            line = "X%s_%d %s %s vss sky130_fd_pr__res_high_po_1p41 l=%g" % (name, index, start, end, length)
            if line != skip:
                lines.append(line)
    lines += [extra, ".ends section_a2"]
    return "\n".join(lines) + "\n"


FILTER = """* filter
.subckt filter ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss
XA2 ip in qp qn a2ip a2in a2qp a2qn t0 t1 t2 t3 t4 vcm ibias1 ibias2 vdd vss section_a2
XA1 a2ip a2in a2qp a2qn a1ip a1in a1qp a1qn t0 t1 t2 t3 t4 vcm ibias3 ibias4 vdd vss section
+ l_a=85.2 l_b=220.7 l_if=80.7
XB2 a1ip a1in a1qp a1qn b2ip b2in b2qp b2qn t0 t1 t2 t3 t4 vcm ibias5 ibias6 vdd vss section
+ l_a=85.2 l_b=86.4 l_if=35.3
XB1 b2ip b2in b2qp b2qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias7 ibias8 vdd vss section
+ l_a=85.2 l_b=89.7 l_if=53.3
.ends filter
"""

SECTION = """* section
.subckt section ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss
+ l_a=80 l_b=224.6 l_if=79.1
XOPI spi sni oip oin oip oin vcm ibias_i vdd vss opamp
XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l={l_a}
XRAIP in spi vss sky130_fd_pr__res_high_po_1p41 l={l_a}
.ends section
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
    assert text.count("sky130_fd_pr__res_high_po_1p41") == 2 * len(SEGMENTS) + 2


def test_next_section_takes_its_instance_lengths():
    text = section_resistors.include_text(section_a2(), FILTER, SECTION)
    assert (".subckt next_section_rain ip sni vss l_a=85.2 l_b=220.7 l_if=80.7\n"
            "XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l={l_a}\n"
            ".ends next_section_rain") in text
    assert "l_a=80 " not in text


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
    assert text.count(".subckt ") == len(section_resistors.SECTION_A2_RESISTORS) + len(section_resistors.NEXT_SECTION_RESISTORS)
    assert not list(tmp_path.glob("*.partial"))
