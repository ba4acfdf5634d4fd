# ------------------------------------------------------------------------------
# test_loop.py    loop bench measurements and boot packing
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.spice import SimError
from loop import cosim, deck, preset, waves
from loop import run
from loop.run import tdc_errors
from model import run as model_run

SMALL_VCD = """\
$date December 20, 2026 07:00:00 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! dig_locked $end
$var wire 1 " dig_d0 $end
$var wire 1 # dig_d1 $end
$enddefinitions $end
$dumpvars
0!
0"
1#
$end
#20000000
1!
1"
0#
#30000000
0!
#35500000
1!
"""


@pytest.fixture
def small_vcd(tmp_path):
    path = tmp_path / "loop_small.vcd"
    path.write_text(SMALL_VCD)
    return path


# ---------------------------------------------------------------- VCD

def test_vcd_reads_changes_in_seconds(small_vcd):
    signals = waves.read_vcd(small_vcd)
    times, values = signals["dig_locked"]
    assert list(values) == [0, 1, 0, 1]
    assert times[1] == pytest.approx(20e-9)
    assert times[3] == pytest.approx(35.5e-9)
    assert waves.value_at(signals["dig_locked"], [19e-9, 21e-9, 40e-9]).tolist() == [0, 1, 1]


def test_vcd_bus_is_lsb_first(small_vcd):
    signals = waves.read_vcd(small_vcd)
    assert waves.bus_at(signals, ["dig_d0", "dig_d1"], [5e-9, 25e-9]).tolist() == [2, 1]
    assert waves.bus_at(signals, ["dig_d1", "dig_d0"], [5e-9, 25e-9]).tolist() == [1, 2]


def test_vcd_garbled_fails(tmp_path):
    path = tmp_path / "bad.vcd"
    path.write_text(SMALL_VCD.replace("#20000000", "#2x0"))
    with pytest.raises(waves.WaveError):
        waves.read_vcd(path)
    with pytest.raises(waves.WaveError):
        waves.read_vcd(tmp_path / "missing.vcd")


# ---------------------------------------------------------------- lock

def test_lock_time_is_last_rise_held_to_end(small_vcd):
    signals = waves.read_vcd(small_vcd)
    assert waves.lock_time(signals["dig_locked"], 50e-9) == pytest.approx(35.5e-9)
    assert waves.lock_time(signals["dig_locked"], 32e-9) is None
    assert waves.lock_time(signals["dig_locked"], 29e-9) == pytest.approx(20e-9)


def test_cycles_per_reference_counts_each_window():
    ref = np.arange(0, 5) * 10e-9
    ring = np.arange(0, 41) * 1.25e-9 + 0.3e-9 - 1.25e-9
    assert waves.cycles_per_reference(ref, ring).tolist() == [8, 8, 8, 8]
    fast = np.arange(0, 50) * 1.11e-9 - 0.5e-9
    assert set(waves.cycles_per_reference(ref, fast).tolist()) == {9}


def test_cycles_per_reference_needs_span():
    with pytest.raises(waves.WaveError):
        waves.cycles_per_reference([0, 10e-9], [1e-9, 2e-9])


def test_window_shift_is_a_circular_mean():
    period = 1.25e-9
    ref = np.arange(0, 8) * 10e-9
    # ring edges 0.1 ns after every reference edge: windows start 0.725 ns after
    ring = np.arange(-1, 66) * period + 0.1e-9
    assert waves.window_shift(ref, ring, period) == pytest.approx(0.725e-9)
    # edges alternately 0.05 ns after and 0.05 ns before the reference edge
    # average to the edge itself, not to half a period
    dither = np.sort(np.concatenate([ref[0::2] + 0.05e-9, ref[1::2] - 0.05e-9,
                                     ref[1::2] + period - 0.05e-9, ref[0::2] + period + 0.05e-9,
                                     [ref[-1] + 2 * period]]))
    assert waves.window_shift(ref, dither, period) == pytest.approx(period / 2, abs=1e-12)
    counts = waves.cycles_per_reference(np.append(ref, 80e-9) + period / 2,
                                        np.arange(-1, 70) * period)
    assert set(counts.tolist()) == {8}


def test_window_shift_needs_edges():
    with pytest.raises(waves.WaveError):
        waves.window_shift([0.0, 10e-9], [1e-9], 1.25e-9)
    with pytest.raises(waves.WaveError):
        waves.window_shift([0.0], [1e-9], 0.0)


def test_frequency_error_sign_and_size():
    ref = np.arange(0, 21) * 10e-9
    ring = np.arange(-2, 170) * (1.25e-9 / 1.0001)
    assert waves.frequency_error_ppm(ref, ring, 8) == pytest.approx(100.0, rel=1e-3)
    slow = np.arange(-2, 170) * (1.25e-9 * 1.0002)
    assert waves.frequency_error_ppm(ref, slow, 8) == pytest.approx(-200.0, rel=2e-3)
    assert waves.frequency_error_ppm(ref, ring, 4) == pytest.approx(1e6 * (2 * 1.0001 - 1), rel=1e-6)


# ---------------------------------------------------------------- sampler decode

def signals_for(bits):
    return {"dig_tdc_q%d" % k: (np.array([0.0]), np.array([bits[k]])) for k in range(8)}


def test_tdc_error_follows_the_logic():
    # ring edge just before the sample: ones on 5, 6, 7 and 0, last one 0
    assert tdc_errors(signals_for([1, 0, 0, 0, 0, 1, 1, 1]), [1e-9]) == [1]
    # three eighths ahead: last one 3
    assert tdc_errors(signals_for([1, 1, 1, 1, 0, 0, 0, 0]), [1e-9]) == [7]
    # just behind: last one 7
    assert tdc_errors(signals_for([0, 0, 0, 0, 1, 1, 1, 1]), [1e-9]) == [-1]
    assert tdc_errors(signals_for([1, 0, 1, 0, 1, 0, 1, 0]), [1e-9]) == [None]


# ---------------------------------------------------------------- preset

def synthetic_table(mhz_at_zero=1000.0, band_share=0.025, gain=0.0017):
    table = {}
    for band, code in preset.points():
        table[(band, code)] = (mhz_at_zero / (1 + band_share * band)
                               * np.exp(gain * (code - preset.MID_CODE)))
    return table


def test_preset_finds_band_and_code():
    assert preset.choose(synthetic_table(), 800.0)[:2] == (10, 256)
    band, code, mhz, gain = preset.choose(synthetic_table(), 600.0)
    assert (band, code) == (27, 259)
    assert mhz == pytest.approx(600.0, rel=0.002)
    assert gain == pytest.approx(600.0 * 0.0017, rel=0.005)
    band, code, mhz, gain = preset.choose(synthetic_table(gain=0.0034), 760.0)
    assert (band, code) == (13, 258)
    assert gain == pytest.approx(760.0 * 0.0034, rel=0.005)


def test_preset_rejects_unreachable_and_bad_tables():
    with pytest.raises(preset.PresetError):
        preset.choose(synthetic_table(), 2000.0)
    table = synthetic_table()
    table[(0, 256)] = float("nan")
    with pytest.raises(preset.PresetError):
        preset.choose(table, 800.0)
    with pytest.raises(preset.PresetError):
        preset.choose({(0, 256): 900.0, (31, 256): 500.0}, 800.0)


# ---------------------------------------------------------------- boot

def test_boot_package_packs_first_write_lowest():
    text = cosim.boot_package([(0x4, 0x8009), (0x0, 0x0008)], (0xD, 0xC0, 0x80), 0x5)
    assert "WRITES       = 2;" in text
    assert "320'h%x;" % ((0x8 << 20) | (0x4 << 16) | 0x8009) in text
    assert "PRESET       = 21'h5;" in text


def test_boot_package_rejects_bad_writes():
    with pytest.raises(SimError):
        cosim.boot_package([(16, 0)], (0xD, 0xC0, 0x80), 0)
    with pytest.raises(SimError):
        cosim.boot_package([], (0xD, 0xC0, 0x80), 0)
    with pytest.raises(SimError):
        cosim.boot_package([(0, 1)], (0xD, 0x0F, 0x80), 0)


def test_preset_pattern_bits():
    pattern = deck.preset_pattern(band=9, code=256)
    names = deck.TO_ANALOG
    high = {names[i] for i in range(len(names)) if (pattern >> i) & 1}
    assert high == {"bias_en", "ldo_en", "band0", "band3", "d8"}


# ---------------------------------------------------------------- run settings and cost

def test_transient_cost_reads_rusage():
    log = "Transient timepoints = 1355\nTransient analysis time = 19.68\n"
    assert run.transient_cost(log) == (19.68, 1355)
    with pytest.raises(SimError):
        run.transient_cost("Transient timepoints = 1355\n")


def test_filter_gains_follow_dac_gain():
    base = {run.GAIN_ADDRESS[name]: value for name, value in model_run.FILTER_GAINS.items()}
    assert run.filter_gains(model_run.GAIN_MHZ) == base
    doubled = run.filter_gains(2 * model_run.GAIN_MHZ)
    assert doubled[run.A_KP_ACQ] == base[run.A_KP_ACQ] // 2
    assert doubled[run.A_KI_TRK] == base[run.A_KI_TRK] // 2
    assert run.filter_gains(model_run.GAIN_MHZ / 2)[run.A_KI_ACQ] == 2 * base[run.A_KI_ACQ]
    with pytest.raises(model_run.ModelError):
        run.filter_gains(0.0)
