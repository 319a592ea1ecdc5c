import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import servo_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = """* cells
.subckt cusp_ref vdd vss ibias vcasc vtune vfollow vcm
X1 grep vtune vss vss sg13_lv_nmos w=0.15u l=12u
X2 vss vtune grep vss sg13_lv_nmos w=0.15u l=12u
X3 vtune replica servo_tail servo_tail sg13_lv_pmos w=2u l=1u
X4 vtune replica cap_cmim w=8u l=8u
Cw1 grep vtune 2e-16
.ends
.subckt cusp_pseudo a b settle_n vfollow vtune vss
X1 g vtune vss vss sg13_lv_nmos w=0.15u l=12u
.ends
"""


def test_only_the_reference_gates_on_vtune_move():
    broken, moved = servo_loop.break_at_gates(CELLS)
    lines = broken.splitlines()
    assert moved == 2
    assert "X1 grep vtune_sink vss vss sg13_lv_nmos w=0.15u l=12u" in lines
    assert "X2 vss vtune_sink grep vss sg13_lv_nmos w=0.15u l=12u" in lines
    assert "X3 vtune replica servo_tail servo_tail sg13_lv_pmos w=2u l=1u" in lines
    assert "X4 vtune replica cap_cmim w=8u l=8u" in lines
    assert "Cw1 grep vtune 2e-16" in lines
    assert "X1 g vtune vss vss sg13_lv_nmos w=0.15u l=12u" in lines
    assert len(lines) == len(CELLS.splitlines())


@pytest.mark.parametrize("text", [
    CELLS.replace("cusp_ref", "cusp_other"),
    CELLS.replace("X1 grep vtune", "X1 grep vtunex").replace("X2 vss vtune", "X2 vss vtunex"),
    CELLS.replace(".ends\n.subckt cusp_pseudo", ".subckt cusp_pseudo", 1).replace(".ends\n", ""),
    CELLS.replace("l=12u\nX2", "\n+ l=12u\nX2", 1),
    CELLS.replace("X3 vtune replica", "X3 vtune_sink replica"),
    CELLS + CELLS.split("* cells\n")[1],
    "",
])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        servo_loop.break_at_gates(text)


def test_outside_signoff_it_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert servo_loop.main([]) == 2
