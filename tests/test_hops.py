# ==============================================================================
# test_hops.py  tests of the hop capacitance reader
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("hops", Path(__file__).parent.parent / "benches" / "hops.py")
hops = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hops)


def netlist(values_p, values_n, extra=()):
    lines = [".subckt other N0P VSS", "C1 N0P VSS 1e-12", ".ends",
             ".subckt stage_array N0P N0N VSS"]
    for k, (farads_p, farads_n) in enumerate(zip(values_p, values_n)):
        name = "N0" if k == 0 else f"n{k}"
        lines.append(f"Cp{k} {name}P VSS {farads_p:g}")
        lines.append(f"Cn{k} {name}N VSS {farads_n:g}")
    lines += list(extra)
    lines.append(".ends stage_array")
    return lines


# ------------------------------------------------------------------ known answers

def test_spread_of_known_values():
    values_p = [80e-15] * 18
    values_p[9] = 82e-15
    values_n = [81e-15] * 18
    total = hops.node_capacitance(netlist(values_p, values_n))
    assert hops.spread(hops.hop_values(total, "p")) == pytest.approx(2e-15)
    assert hops.spread(hops.hop_values(total, "n")) == pytest.approx(0.0)
    assert total["n0p"] == pytest.approx(80e-15)


def test_coupling_counts_on_both_nodes():
    values = [80e-15] * 18
    total = hops.node_capacitance(netlist(values, values, ["Cx n3P n3N 5e-15"]))
    assert total["n3p"] == pytest.approx(85e-15)
    assert total["n3n"] == pytest.approx(85e-15)


def test_largest_first_or_last():
    rising = [80e-15 + k * 0.1e-15 for k in range(18)]
    falling = list(reversed(rising))
    for values in (rising, falling):
        total = hops.node_capacitance(netlist(values, values))
        assert hops.spread(hops.hop_values(total, "p")) == pytest.approx(1.7e-15)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    values_p = [80e-15] * 18
    values_p[4] = 80.5e-15
    path = tmp_path / "array.spice"
    path.write_text("\n".join(netlist(values_p, [80e-15] * 18)) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert hops.main() == 0
    printed = capsys.readouterr().out
    assert "spread_p_ff = 0.500" in printed
    assert "spread_ff = 0.500" in printed


# ------------------------------------------------------------------ bad input

def test_missing_hop_fails():
    lines = [line for line in netlist([80e-15] * 18, [80e-15] * 18) if not line.startswith("Cp7 ")]
    total = hops.node_capacitance(lines)
    with pytest.raises(hops.NetlistError):
        hops.hop_values(total, "p")


def test_garbled_value_fails():
    with pytest.raises(hops.NetlistError):
        hops.node_capacitance(netlist([80e-15] * 18, [80e-15] * 18, ["Cbad n1P VSS 8o.0f"]))


def test_negative_value_fails():
    with pytest.raises(hops.NetlistError):
        hops.node_capacitance(netlist([80e-15] * 18, [80e-15] * 18, ["Cbad n1P VSS -1e-15"]))


def test_short_line_fails():
    with pytest.raises(hops.NetlistError):
        hops.node_capacitance(netlist([80e-15] * 18, [80e-15] * 18, ["Cbad n1P 1e-15"]))


def test_missing_cell_fails():
    with pytest.raises(hops.NetlistError):
        hops.node_capacitance([".subckt other A B", "C1 A B 1e-15", ".ends"])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert hops.main() == 1
