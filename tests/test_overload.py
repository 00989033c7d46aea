# ------------------------------------------------------------------------------
# test_overload.py     figures of the overload bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kulver_gain import pulse, rise

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("overload_bench", ROOT / "benches" / "overload.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def waveform(offset_v=0.0, overshoot=0.0, tau=5e-9):
    """Output of an ideal recovery: a first-order edge with an optional
    overshoot, and an offset left at the next crossing."""
    back, fall, rise_back, stop = bench.times()
    time = np.arange(0.0, stop + 1e-9, 0.2e-9)
    vout = np.full_like(time, 1.2)
    clipped = (time >= bench.START + 1e-9) & (time < back)
    vout[clipped] = 0.05
    after = (time >= back) & (time < fall)
    vout[after] = 1.2 + offset_v * np.exp(-(time[after] - back) / 200e-9) / np.exp(-bench.CROSSING / 200e-9)
    for start, end, first, sign in ((fall, rise_back, 1.2, -1), (rise_back, stop + 1e-9, 0.2, 1)):
        inside = (time >= start) & (time < end)
        t = time[inside] - start
        ring = overshoot * np.sin(np.pi * (t - 3 * tau) / (6 * tau)) * ((t > 3 * tau) & (t < 9 * tau))
        vout[inside] = first + sign * (1 - np.exp(-t / tau) + ring)
    return time, vout


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_clean_recovery_reads_no_base_error():
    time, vout = waveform()
    found = bench.figures(time, vout)
    assert abs(found["base_error_mv"]) < 0.01
    assert found["down"].swing_v == pytest.approx(-1.0, abs=1e-3)
    assert found["up"].swing_v == pytest.approx(1.0, abs=1e-3)
    assert found["down"].rise_ns == pytest.approx(5e-9 * np.log(9) / 1e-9, rel=0.02)


@pytest.mark.parametrize("offset_mv", [25.0, -25.0])
def test_offset_at_the_crossing_is_read_with_its_sign(offset_mv):
    time, vout = waveform(offset_v=offset_mv / 1e3)
    found = bench.figures(time, vout)
    assert found["base_error_mv"] == pytest.approx(offset_mv, rel=0.02)


def test_overshoot_after_the_crossing_is_read():
    time, vout = waveform(overshoot=0.2)
    found = bench.figures(time, vout)
    assert found["down"].overshoot_pct == pytest.approx(20.0, abs=0.5)
    assert found["up"].overshoot_pct == pytest.approx(20.0, abs=0.5)


def test_input_source_follows_the_timing():
    text = bench.input_source()
    back, fall, rise_back, _ = bench.times()
    assert f"{back / 1e-9:.4f}n" in text
    assert f"{fall / 1e-9:.4f}n" in text
    assert f"{rise_back / 1e-9:.4f}n" in text
    assert "{vref - 1.5 * step}" in text and "{vref - 1 * step}" in text
    assert fall - back == pytest.approx(106e-9)


def test_pins_carry_the_codes():
    lines = bench.pin_sources(31, 5)
    assert lines[:5] == [f"VG{bit} G{bit} 0 {{1*vdd}}" for bit in range(5)]
    assert lines[5:8] == ["VC0 C0 0 {1*vdd}", "VC1 C1 0 {0*vdd}", "VC2 C2 0 {1*vdd}"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises((rise.RiseError, OSError)):
        rise.read_waveform(tmp_path / "absent.txt", bench.WAVE_NAMES)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vout) v(vin)\n0 1.2 1.2\n1e-9 1.2x 1.2\n")
    with pytest.raises(rise.RiseError):
        rise.read_waveform(path, bench.WAVE_NAMES)


def test_run_that_stops_before_the_pulse_fails():
    time, vout = waveform()
    _, fall, _, _ = bench.times()
    keep = time < fall - 20e-9
    with pytest.raises(pulse.PulseError):
        bench.figures(time[keep], vout[keep])
