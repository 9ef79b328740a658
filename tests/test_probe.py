import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import probe  # noqa: E402

TAPER = """** sch_path: pa_taper.sch
**.subckt pa_taper IN OUT VDRV PGND
XMP1 OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ mult=1 m=1
XMN1 OUT IN PGND PGND sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
**.ends
"""

CORE = """.subckt pa_core DRV GATE DRAIN VDRV PGND
X0 GATE DRV PGND PGND sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
X1 GATE DRV VDRV VDRV sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=140
X2 DRAIN GATE PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=0.5 nf=160
Cw6 GATE PGND 2.1e-13
.ends pa_core
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# a drawn taper: Magic's names, one device with drain and source the other way round
EXTRACTED = """.subckt pa_taper IN OUT VDRV PGND
XM0 PGND IN OUT PGND sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
XM1 OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
C0 OUT PGND 1e-15
.ends pa_taper
"""


def test_taper_meters_every_source_by_name(tmp_path):
    path = write(tmp_path, "t.spice", TAPER)
    lines = probe.probed("pa_taper", path, probe.schematic_names(path))
    assert lines[0] == ".subckt pa_taper_probe IN OUT VDRV PGND"
    assert "vxmp1 VDRV VDRV_xmp1 0" in lines
    assert "vxmn1 PGND PGND_xmn1 0" in lines
    assert any(line.startswith("XMP1 OUT IN VDRV_xmp1 VDRV ") and "mult=1" in line for line in lines)


def test_drawn_taper_meters_carry_the_schematic_names(tmp_path):
    names = probe.schematic_names(write(tmp_path, "t.spice", TAPER))
    lines = probe.probed("pa_taper", write(tmp_path, "x.spice", EXTRACTED), names)
    # the meter sits in the schematic's source, the line's drain for XM0
    assert "vxmn1 PGND PGND_xmn1 0" in lines
    assert any(line.startswith("XM0 PGND_xmn1 IN OUT PGND ") for line in lines)
    assert "vxmp1 VDRV VDRV_xmp1 0" in lines
    assert "C0 OUT PGND 1e-15" in lines


def test_drawn_device_on_other_nets_fails(tmp_path):
    names = probe.schematic_names(write(tmp_path, "t.spice", TAPER))
    text = EXTRACTED.replace("XM0 PGND IN OUT", "XM0 PGND OUT IN")
    with pytest.raises(ValueError, match="no schematic device"):
        probe.probed("pa_taper", write(tmp_path, "x.spice", text), names)


def test_schematic_with_two_devices_on_the_same_nets_fails(tmp_path):
    text = TAPER.replace("**.ends", "XMN2 PGND IN OUT PGND sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1\n**.ends")
    with pytest.raises(ValueError, match="share"):
        probe.schematic_names(write(tmp_path, "t.spice", text))


def test_core_meters_by_model_in_any_order(tmp_path):
    lines = probe.probed("pa_core", write(tmp_path, "c.spice", CORE))
    assert "vpu VDRV VDRV_pu 0" in lines
    assert "vpd PGND PGND_pd 0" in lines
    assert "vgate GATE GATE_sw 0" in lines
    assert any(line.startswith("X2 DRAIN GATE_sw PGND_sw PGND ") for line in lines)
    assert "Cw6 GATE PGND 2.1e-13" in lines


def test_unmerged_core_fails(tmp_path):
    text = CORE.replace("Cw6", "X3 GATE DRV PGND PGND sky130_fd_pr__nfet_01v8 w=5 l=0.15\nCw6")
    with pytest.raises(ValueError, match="merge"):
        probe.probed("pa_core", write(tmp_path, "c.spice", text))


def test_netlist_without_transistors_fails(tmp_path):
    with pytest.raises(ValueError):
        probe.probed("pa_taper", write(tmp_path, "e.spice", "* empty\n"), {})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        probe.probed("pa_taper", str(tmp_path / "none.spice"), {})


def test_top_probe_swaps_the_taper_and_the_core(tmp_path):
    top = tmp_path / "pa_top.spice"
    top.write_text("* a stage\n.subckt pa_top IN OUT VDD GND\nxt in mid VDD GND en pa_taper\n"
                   "xc mid OUT VDD GND pa_core\nxh mid VDD GND pa_hold\ncw mid GND 10f\n.ends pa_top\n")
    lines = probe.top_probe(top)
    assert lines[0] == ".subckt pa_top_probe IN OUT VDD GND"
    assert "xt in mid VDD GND en pa_taper_probe" in lines
    assert "xc mid OUT VDD GND pa_core_probe" in lines
    assert "xh mid VDD GND pa_hold" in lines
    assert lines[-1] == ".ends pa_top_probe"


def test_top_probe_without_a_core_fails(tmp_path):
    top = tmp_path / "pa_top.spice"
    top.write_text(".subckt pa_top IN OUT VDD GND\nxt in mid VDD GND en pa_taper\n.ends pa_top\n")
    with pytest.raises(ValueError):
        probe.top_probe(top)
