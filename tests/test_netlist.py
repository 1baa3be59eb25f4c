# ------------------------------------------------------------------------------
# test_netlist.py -- parallel-finger merge against known answers
# ------------------------------------------------------------------------------
import pytest

from becnotch.netlist import merge_fingers

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def deck(*devices):
    return "\n".join([".subckt cell a b c vss vdd"] + list(devices) + [".ends cell", ""])


def mos_lines(text):
    return [line for line in text.splitlines() if "fet_01v8" in line]


def test_fingers_with_swapped_drain_and_source_merge():
    text = deck(
        f"X0 a b c vss {NFET} ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1",
        f"X1 c b a vss {NFET} ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1",
        f"X2 a b c vss {NFET} ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1",
    )
    lines = mos_lines(merge_fingers(text, "cell"))
    assert len(lines) == 1
    assert "mult=3 m=3" in lines[0]
    assert "w=4 l=1" in lines[0]
    assert "ad=0.58" in lines[0]


def test_other_gate_size_or_model_stays_apart():
    text = deck(
        f"X0 a b c vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
        f"X1 a c c vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
        f"X2 a b c vss {NFET} ad=1 pd=1 as=1 ps=1 w=2 l=1",
        f"X3 a b c vdd {PFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",
    )
    lines = mos_lines(merge_fingers(text, "cell"))
    assert len(lines) == 4
    assert not any(" m=" in line for line in lines)


def test_capacitors_and_other_cells_are_kept():
    text = deck(f"X0 a b c vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1", "C0 a vss 1.5f")
    text = ".subckt other a\nX9 a a a a " + NFET + " w=1 l=1\n.ends other\n" + text
    merged = merge_fingers(text, "cell")
    assert "C0 a vss 1.5f" in merged
    assert "X9 a a a a" in merged


def test_garbled_input_is_rejected():
    with pytest.raises(ValueError):
        merge_fingers(deck(f"X0 a b c vss {NFET} w=4 l=1 junk"), "cell")
    with pytest.raises(ValueError):
        merge_fingers(deck(f"X0 a b c vss {NFET} w=4 l=1 m=2 ad=1 as=1 pd=1 ps=1"), "cell")
    with pytest.raises(ValueError):
        merge_fingers(deck(f"X0 a b c vss {NFET} w=4 l=1"), "missing")
