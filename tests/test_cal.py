# ==============================================================================
# test_cal.py  loading fit and channel choice of the calibration bench
# ==============================================================================
import pytest

from retap import cal

CHAIN = {"td0_0": 112.0, "td0_1": 106.0, "td0_2": 102.0, "td0_3": 98.0,
         "k0": 0.001, "k1": 0.005, "k2": 0.012, "k3": 0.025, "k4": 0.051, "k5": 0.102, "k6": 0.205}
SPAN = sum(CHAIN[f"k{bit}"] for bit in range(7))


def ring_ratios(scale, added):
    """t_ring/td0 at codes 0 and 127 of a line that is the chain with a and 1/s."""
    return [scale * (1 + added), scale * (1 + added + SPAN)]


@pytest.mark.parametrize("scale, added", [(1.08, -0.02), (0.95, 0.10), (1.0, 0.0)])
def test_fit_recovers_scale_and_added(scale, added):
    fit = cal.fit_loading(ring_ratios(scale, added), SPAN)
    assert fit["scale"] == pytest.approx(scale, rel=1e-12)
    assert fit["added"] == pytest.approx(added, abs=1e-12)
    assert fit["code0"] == pytest.approx(scale * (1 + added), rel=1e-12)


@pytest.mark.parametrize("code", [0, 1, 64, 127])
def test_loaded_model_meets_the_ring_at_every_code(code):
    scale, added = 1.08, 0.05
    model = cal.loaded(CHAIN, cal.fit_loading(ring_ratios(scale, added), SPAN))
    bits = sum(CHAIN[f"k{bit}"] for bit in range(7) if (code >> bit) & 1)
    ring_td = scale * CHAIN["td0_1"] * 1e-12 * (1 + added + bits)
    assert cal.model_fc(model, 1, code) == pytest.approx(0.5 / ring_td, rel=1e-12)


def test_loaded_keeps_the_ranges_apart():
    model = cal.loaded(CHAIN, cal.fit_loading(ring_ratios(1.1, 0.0), SPAN))
    assert cal.model_fc(model, 0, 0) < cal.model_fc(model, 3, 0)
    assert model["td0_2"] / model["td0_1"] == pytest.approx(CHAIN["td0_2"] / CHAIN["td0_1"])


@pytest.mark.parametrize("ratios, span, message", [
    ([1.05, 1.05], SPAN, "not slower"),
    ([1.10, 1.05], SPAN, "not slower"),
    ([1.05, 1.50], 0.0, "must be positive"),
])
def test_fit_refuses_a_bad_ring(ratios, span, message):
    with pytest.raises(cal.BenchError, match=message):
        cal.fit_loading(ratios, span)


def test_channels_default_to_the_locked_two(monkeypatch):
    monkeypatch.delenv("RETAP_CHANNELS", raising=False)
    assert [entry[0] for entry in cal.chosen_channels()] == ["3p45", "4p05"]


def test_channels_named(monkeypatch):
    monkeypatch.setenv("RETAP_CHANNELS", "4p65 3p45")
    assert [entry[0] for entry in cal.chosen_channels()] == ["3p45", "4p65"]


def test_unknown_channel_fails(monkeypatch):
    monkeypatch.setenv("RETAP_CHANNELS", "9p99")
    with pytest.raises(cal.BenchError, match="9p99"):
        cal.chosen_channels()
