import numpy as np
import pytest
from conftest import ramp, write_table

from measure import edge_supply
from measure.waveform import SIDES, WaveformError, read

VDD = 1.8
TIME = np.linspace(0, 5e-9, 5001)


def bonded(tmp_path, bounce=0.0, bounce_at=1.2e-9, dip=0.0, dipped=(0, "a"), peak=0.02, peak_at=1.1e-9):
    """Anodes falling 300 ps from 1.0 ns, senses rising by 1.5 ns, off at 2.5 ns, and a vss bump of bounce volts."""
    vss = bounce * np.exp(-(((TIME - bounce_at) / 50e-12) ** 2))
    signals = {"trig": ramp(TIME, 0.5e-9, 0.1e-9, 0.0, VDD), "vdd": VDD + 0 * TIME, "vss": vss,
               "i(vvdd_macro)": peak * np.exp(-(((TIME - peak_at) / 100e-12) ** 2)),
               "xdut.off": ramp(TIME, 2.475e-9, 50e-12, VDD, 0.0)}
    for pixel, side in SIDES:
        signals[f"anode_{side}{pixel}"] = ramp(TIME, 1.0e-9, 300e-12, VDD, 0.0) + vss
        sense = ramp(TIME, 1.3e-9, 200e-12, 0.0, VDD) + vss
        if (pixel, side) == dipped:
            sense = sense - dip * np.exp(-(((TIME - 2.0e-9) / 50e-12) ** 2))
        signals[f"xdut.xpixel{pixel}.s_{side}"] = sense
    write_table(tmp_path / "edge_supply.txt", TIME, signals)
    return read(tmp_path / "edge_supply.txt")


def test_edge_is_taken_against_the_die_vss(tmp_path):
    values = edge_supply.figures(bonded(tmp_path, bounce=0.1), VDD)
    assert values["fall_ps"] == pytest.approx(180, abs=2)
    assert values["vss_bounce_mv"] == pytest.approx(100, abs=1)
    assert values["rail_bounce_mv"] == pytest.approx(100, abs=1)


def test_peak_current(tmp_path):
    assert edge_supply.figures(bonded(tmp_path, peak=0.035), VDD)["peak_current_ma"] == pytest.approx(35, abs=0.1)


@pytest.mark.parametrize("dipped", [(0, "a"), (7, "b")])
def test_lowest_sense_is_found_wherever_it_is(tmp_path, dipped):
    values = edge_supply.figures(bonded(tmp_path, dip=0.4, dipped=dipped), VDD)
    assert values["sense_low_v"] == pytest.approx(VDD - 0.4, abs=0.01)


def test_dip_before_the_sense_settles_is_not_counted(tmp_path):
    values = edge_supply.figures(bonded(tmp_path), VDD)
    assert values["sense_low_v"] == pytest.approx(0.9 * VDD, abs=0.01)


def test_run_shorter_than_the_span_fails(tmp_path):
    waves = bonded(tmp_path)
    short = {name: value[TIME < 3e-9] for name, value in waves.items()}
    with pytest.raises(WaveformError):
        edge_supply.figures(short, VDD)


def test_missing_current_fails(tmp_path):
    waves = bonded(tmp_path)
    del waves["i(vvdd_macro)"]
    with pytest.raises(WaveformError):
        edge_supply.figures(waves, VDD)
