"""The stress benches' front end (benches/front_circuit.inc) must carry the product's interface wiring.

oriva_front copies the calibration front end of blocks/oriva.spice without the pump, filter and
VCO. These tests compare the copied element lines with the top level, so that a change to the
interface buffers, their filters or the wire loads in one file and not the other fails.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def elements(path, cell):
    """Element lines of one .subckt, with comments dropped and spaces normalised."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = re.sub(r"\s;.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(" ".join(words))
    return lines


def interface_part(line):
    """Kit interface buffers, their res_high_po and MIM filters, and wire-load capacitors."""
    return (line.endswith("sky130_fd_sc_hd__buf_2") or "sky130_fd_pr__res_high_po" in line
            or "sky130_fd_pr__cap_mim_m3_1" in line or line.startswith("cw_"))


def test_every_front_line_is_in_the_top_level():
    top = set(elements(ROOT / "blocks/oriva.spice", "oriva"))
    front = elements(ROOT / "benches/front_circuit.inc", "oriva_front")
    assert front
    assert [line for line in front if line not in top] == []


def test_every_interface_part_of_the_top_level_is_in_the_front():
    front = set(elements(ROOT / "benches/front_circuit.inc", "oriva_front"))
    top = [line for line in elements(ROOT / "blocks/oriva.spice", "oriva") if interface_part(line)]
    # The pump, filter and VCO nets are not in the front end, so their wire loads are left out
    outside = {"cw_clk", "cw_vdrv", "cw_vpump", "cw_run"}
    missing = [line for line in top if line not in front and line.split()[0] not in outside]
    assert len(top) > 20
    assert missing == []
