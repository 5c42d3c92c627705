# ==============================================================================
# test_reduce.py  tests of the extraction reducer
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("reduce", Path(__file__).parent.parent / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce)

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*body):
    return ["* array, extracted by Magic", ".subckt array A B Y VSS", *body, ".ends array"]


def elements(lines):
    return [line.split() for line in lines if line[:1] in "XC"]


# ------------------------------------------------------------------ transistors

def test_fingers_merge_with_drain_and_source_swapped():
    out, _ = reduce.reduce(netlist(
        f"X0 Y A s VSS {NFET} ad=0.1 pd=1 as=0.2 ps=2 w=4 l=0.15",
        f"X1 s A Y VSS {NFET} ad=0.3 pd=3 as=0.4 ps=4 w=4 l=0.15"), "nf")
    (device,) = elements(out)
    values = dict(word.split("=") for word in device[6:])
    assert device[1:5] == ["Y", "A", "s", "VSS"] or device[1:5] == ["s", "A", "Y", "VSS"]
    assert float(values["w"]) == pytest.approx(8)
    assert values["nf"] == "2"
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(1.0)
    assert float(values["pd"]) + float(values["ps"]) == pytest.approx(10)


def test_fingers_multiplied():
    out, _ = reduce.reduce(netlist(
        f"X0 Y A s VSS {NFET} ad=0.1 pd=1 as=0.2 ps=2 w=4 l=0.15",
        f"X1 Y A s VSS {NFET} ad=0.3 pd=3 as=0.4 ps=4 w=4 l=0.15"))
    (device,) = elements(out)
    values = dict(word.split("=") for word in device[6:])
    assert float(values["w"]) == pytest.approx(4)
    assert values["m"] == "2" and "nf" not in values
    assert float(values["ad"]) == pytest.approx(0.2)


def test_other_length_stays_apart():
    out, _ = reduce.reduce(netlist(
        f"X0 Y A s VSS {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=4 l=0.15",
        f"X1 Y A s VSS {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=4 l=0.5"))
    assert len(elements(out)) == 2


# ------------------------------------------------------------------ capacitors

def test_mim_squares_and_couplings_merge():
    out, _ = reduce.reduce(netlist(
        f"X0 Y p {MIM} l=1 w=1", f"X1 Y p {MIM} l=1 w=1", f"X2 p q {MIM} l=1 w=1",
        "C0 Y A 1e-15", "C1 A Y 2e-15", "C2 Y Y 5e-15"))
    merged = elements(out)
    mims = [words for words in merged if words[0].startswith("X")]
    capacitors = [words for words in merged if words[0].startswith("C")]
    assert sorted(len(words) for words in mims) == [6, 7]
    assert any("m=2" in words for words in mims)
    assert len(capacitors) == 1 and float(capacitors[0][3]) == pytest.approx(3e-15)


# ------------------------------------------------------------------ refusals

@pytest.mark.parametrize("line", [
    "R0 Y A 100",
    f"X0 Y A s VSS {NFET} w=4 l=0.15",
    "C0 Y A",
])
def test_unreadable_lines_fail(line):
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(netlist(line))
