# ------------------------------------------------------------------------------
# test_noise.py    known answers of the jitter budget
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import budget, noise


# ---------------------------------------------------------------- spectra

def test_white_fm_through_first_order_loop():
    # sigma_t = (T / 2 pi) sqrt(pi K^2 S_v / (2 f_L))
    kv, sv, f_loop, f_ring = 2.1e9, (21e-9) ** 2, 3e6, 800e6
    freq = np.logspace(-1, 12, 20000)
    density = noise.timing_from_white_fm(freq, kv, np.full(freq.size, sv), f_ring)
    high_pass = freq ** 2 / (freq ** 2 + f_loop ** 2)
    found = math.sqrt(noise.integrate(freq, density * high_pass, freq[0], freq[-1]))
    expected = 1 / (2 * math.pi * f_ring) * math.sqrt(math.pi * kv ** 2 * sv / (2 * f_loop))
    assert found == pytest.approx(expected, rel=0.01)


def test_dither_matches_telescoped_error():
    # k T_ref e / f_ring with e uniform: 0.8 MHz a code gives 2.9 ps rms
    freq = np.logspace(0, math.log10(50e6), 20000)
    density = noise.dither_density(freq, 0.8e6)
    found = math.sqrt(noise.integrate(freq, density, freq[0], freq[-1]))
    assert found == pytest.approx(0.8e6 * 10e-9 / 800e6 / math.sqrt(12), rel=0.01)
    doubled = math.sqrt(noise.integrate(freq, noise.dither_density(freq, 1.6e6), freq[0], freq[-1]))
    assert doubled == pytest.approx(2 * found, rel=1e-6)


def test_quantisation_variance():
    freq = np.linspace(1, 50e6, 1000)
    total = noise.integrate(freq, noise.quantisation_density(freq, 1 - 2 / math.pi), 1, 50e6)
    assert total == pytest.approx(1 - 2 / math.pi, rel=1e-4)


def test_spur_of_a_triangle_matches_its_spectrum():
    peak, f_ring, samples = 5e-12, 800e6, 4096
    phase = 2 * math.pi * f_ring * peak * (1 - 4 * np.abs(np.arange(samples) / samples - 0.5))
    spectrum = np.abs(np.fft.fft(np.exp(1j * (phase - phase.mean())))) / samples
    measured = 20 * math.log10(spectrum[1] / spectrum[0])
    assert noise.spur_dbc(peak, f_ring) == pytest.approx(measured, abs=0.05)
    assert noise.spur_dbc(2 * peak, f_ring) == pytest.approx(measured + 6.02, abs=0.05)


def test_phase_noise_of_a_known_density():
    # S_t = 1e-30 s^2/Hz at 800 MHz: L = (2 pi f0)^2 S_t / 2
    expected = 10 * math.log10((2 * math.pi * 800e6) ** 2 * 1e-30 / 2)
    assert noise.phase_noise_dbc(1e6, 1e-30) == pytest.approx(expected)


# ---------------------------------------------------------------- impulse sensitivity

def kicked_edges(sensitivity, period=1.25e-9, kicks=24, spacing=4, drift=0.0):
    """Edges of an oscillator, clean and with a phase jump of sensitivity(x)
    at each kick, both drifting by drift seconds a cycle squared."""
    times = noise.kick_times(period, kicks, spacing, settle=2e-9)
    cycles = int(times[-1] / period) + 2 * spacing
    n = np.arange(cycles)
    clean_rise = n * period + drift * n ** 2
    clean_fall = clean_rise + period / 2
    schedule = sorted([(t, 0, i) for i, t in enumerate(clean_rise)]
                      + [(t, 1, i) for i, t in enumerate(clean_fall)])
    rise, fall = np.zeros(cycles), np.zeros(cycles)
    shift, k, last = 0.0, 0, None
    for t, kind, i in schedule:
        while k < kicks and times[k] < t + shift:
            x = (times[k] - last) / period
            shift += sensitivity(x)
            k += 1
        if kind == 0:
            rise[i] = t + shift
            last = rise[i]
        else:
            fall[i] = t + shift
    return (rise, fall), (clean_rise, clean_fall), times


def test_edge_shifts_recover_a_sine():
    amplitude = 0.4e-12
    kicked, clean, kicks = kicked_edges(lambda x: -amplitude * math.sin(2 * math.pi * x))
    period, phases, shifts = noise.edge_shifts(kicked, clean, kicks, start=1e-9)
    assert period == pytest.approx(1.25e-9, rel=1e-9)
    assert phases.min() < 0.1 and phases.max() > 0.9
    assert np.allclose(shifts, -amplitude * np.sin(2 * math.pi * phases), atol=1e-16)


def test_edge_shifts_cancel_a_drift():
    amplitude = 0.4e-12
    kicked, clean, kicks = kicked_edges(lambda x: amplitude * math.cos(2 * math.pi * x),
                                        drift=2e-15)
    _, phases, shifts = noise.edge_shifts(kicked, clean, kicks, start=1e-9)
    assert np.allclose(shifts, amplitude * np.cos(2 * math.pi * phases), atol=2e-15)


def test_edge_shifts_sign():
    kicked, clean, kicks = kicked_edges(lambda x: 1e-12)
    _, _, shifts = noise.edge_shifts(kicked, clean, kicks)
    assert np.allclose(shifts, 1e-12)
    kicked, clean, kicks = kicked_edges(lambda x: -1e-12)
    _, _, shifts = noise.edge_shifts(kicked, clean, kicks)
    assert np.allclose(shifts, -1e-12)
    # the runs swapped give the opposite sign
    _, _, shifts = noise.edge_shifts(clean, kicked, kicks)
    assert np.allclose(shifts, 1e-12)


def test_ring_spectrum_of_a_sine_sensitivity():
    phase = np.arange(32) / 32
    freq = np.array([1e4, 1e8])
    amplitude, white, flick = 1e3, 1e-22, 1e-20
    entries = [((x + node / 8) % 1, node, np.full(2, white), np.full(2, flick))
               for node in range(8) for x in np.arange(6) / 48]
    # sine: white adds A^2 S / 2 a node, flicker cancels over the cycle
    w, f, shares = noise.ring_spectrum(phase, amplitude * np.sin(2 * math.pi * phase),
                                       {"n": entries}, freq)
    assert w == pytest.approx(8 * amplitude ** 2 * white / 2, rel=0.02)
    assert np.all(f < 1e-3 * 8 * amplitude ** 2 * flick)
    # offset sine: the mean A upconverts flicker
    w, f, _ = noise.ring_spectrum(phase, amplitude * (1 + np.sin(2 * math.pi * phase)),
                                  {"n": entries}, freq)
    assert f == pytest.approx(np.full(2, 8 * amplitude ** 2 * flick), rel=0.02)
    assert w == pytest.approx(8 * amplitude ** 2 * white * 1.5, rel=0.02)


def test_diffusion_jitter_known():
    # S_t = W / (2 pi f)^2 is a random walk of variance W tau / 2
    assert noise.diffusion_jitter(2e-30, 1e9) == pytest.approx(math.sqrt(1e-30 * 1e-9))


# ---------------------------------------------------------------- loop

def test_budget_terms_close_on_their_dither():
    freq = noise.GRID
    white = np.full(freq.size, 1e-32) * (1e6 / freq) ** 2
    regulator = (40e6, 0.7)
    terms = noise.budget_terms(freq, white, 0 * white, 0.6e6, 0.1, 0.004, regulator)
    again = noise.budget_terms(freq, white, 0 * white, 0.6e6, 0.1, 0.004, regulator,
                               sigma_s=terms["sigma_s"])
    assert again["rms"]["ring"] == pytest.approx(terms["rms"]["ring"], rel=1e-6)
    assert 0.5e6 < terms["bandwidth_hz"] < 20e6
    # more ring noise widens the dither and narrows the loop
    louder = noise.budget_terms(freq, 4 * white, 0 * white, 0.6e6, 0.1, 0.004, regulator)
    assert louder["sigma_s"] > terms["sigma_s"]
    assert louder["bandwidth_hz"] < terms["bandwidth_hz"]


def test_chain_and_ring_enter_alike():
    freq = noise.GRID
    density = np.full(freq.size, 1e-32) * (1e6 / freq) ** 2
    regulator = (40e6, 0.7)
    a = noise.budget_terms(freq, density, 0 * density, 0.6e6, 0.1, 0.004, regulator, sigma_s=3e-12)
    b = noise.budget_terms(freq, 0 * density, density, 0.6e6, 0.1, 0.004, regulator, sigma_s=3e-12)
    assert a["rms"]["ring"] == pytest.approx(b["rms"]["chain"], rel=1e-9)
    assert a["rms"]["chain"] == 0 and b["rms"]["ring"] == 0


# ---------------------------------------------------------------- lock point

def table(first, second):
    codes = np.array([0, 128, 256, 384, 511], dtype=float)
    rows = np.array([np.linspace(1500, 1700, 5) - 10 * b for b in range(32)])
    rows[first] = np.linspace(700, 900, 5)
    rows[second] = np.linspace(710, 870, 5)
    return {"codes": codes, "table": rows}


def test_lock_point_picks_the_nearest_band_in_either_order():
    # at the search code 272 the bands give 806.25 and 795 MHz
    band, code, f = noise.lock_point(table(20, 21))
    assert band == 21 and code == pytest.approx(288, abs=0.5) and f == pytest.approx(800, abs=0.1)
    band, code, f = noise.lock_point(table(21, 20))
    assert band == 20 and code == pytest.approx(288, abs=0.5)


def test_operating_point_interpolates_the_band():
    params = {"detail": {(5, 0): (1.0, 2.0), (5, 511): (1.4, 4.0), (6, 0): (9.0, 9.0)}}
    vreg, current = noise.operating_point(params, 5, 255.5)
    assert vreg == pytest.approx(1.2) and current == pytest.approx(3e-3)


# ---------------------------------------------------------------- inputs

def test_device_roles():
    assert noise.device_role("xring.xkp3") == ("kp", 3)
    assert noise.device_role("xring.xp5") == ("p", 5)
    assert noise.device_role("xring.xst7") == ("start", 7)
    assert noise.device_role("xring.xsd2") == ("start", 2)
    assert noise.device_role("xring.xs42") == ("switch2", 4)
    assert noise.device_role("xbuf6.xn1") == ("buffer_n1", 6)
    with pytest.raises(noise.NoiseError):
        noise.device_role("xring.xq1")


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise.m.xring.xn0.msky130_fd_pr__nfet_01v8	voltage
	2	onoise.m.xring.xn0.msky130_fd_pr__nfet_01v8.1overf	voltage
	3	onoise_spectrum	voltage
Values:
 0	1e4
	3e-11
	2e-11
	3e-11
 1	1e8
	1e-11
	1e-13
	1e-11
"""


def test_raw_reader_and_device_noise(tmp_path):
    path = tmp_path / "frozen0.raw"
    path.write_text(RAW)
    freq, devices = noise.device_noise(noise.read_ascii_raw(path))
    assert list(freq) == [1e4, 1e8]
    white, flicker = devices["xring.xn0"]
    assert flicker[0] == pytest.approx(4e-22)
    assert white[0] == pytest.approx(9e-22 - 4e-22)
    assert white[1] == pytest.approx(1e-22 - 1e-26)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_ascii_raw(tmp_path / "none.raw")
    path = tmp_path / "cut.raw"
    path.write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(noise.NoiseError):
        noise.read_ascii_raw(path)
    path.write_text(RAW.replace("3e-11\n\t2e-11", "3e-11\n\tgarbage"))
    with pytest.raises(noise.NoiseError):
        noise.read_ascii_raw(path)
    path.write_text(RAW.replace(".1overf", ".id"))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_ascii_raw(path))
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(([1e-9, 2e-9], [1.5e-9]), ([1e-9, 2e-9], [1.5e-9]), [3e-9])
    kicked, clean, kicks = kicked_edges(lambda x: 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(kicked, (clean[0][:40], clean[1][:40]), kicks)
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1.0, 2.0, 3.0]), np.array([1.0, np.nan, 1.0]), 1, 3)
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1.0, 2.0, 3.0]), np.ones(3), 1, 30)
    with pytest.raises(noise.NoiseError):
        noise.lock_point({"codes": np.arange(5)})
    with pytest.raises(noise.NoiseError):
        noise.operating_point({"detail": {(5, 0): (1.0, 2.0)}}, 5, 100)
    with pytest.raises(budget.BudgetError):
        noise.budget_terms(noise.GRID, np.ones(noise.GRID.size) * 1e-40,
                           np.zeros(noise.GRID.size), 0.6e6, 0.1, 0.004, (40e6, 0.7),
                           sigma_s=0.0)


def test_spectra_file_round_trip_and_garbled(tmp_path):
    freq = np.logspace(4, 7, 5)
    ones = np.ones(5)
    result = {"freq": freq, "title": "tt corner, test",
              "densities": {"ring": 1e-30 * ones, "chain": 2e-30 * ones, "dither": 3e-30 * ones,
                            "quantisation": 4e-30 * ones},
              "free": {"ring": 5e-30 * ones, "chain": 6e-30 * ones}}
    path = tmp_path / "spectra.txt"
    noise.write_spectra(path, result)
    title, columns = noise.read_spectra(path)
    assert title == "tt corner, test"
    assert np.allclose(columns["frequency"], freq)
    assert np.allclose(columns["quantisation"], 4e-30) and np.allclose(columns["free_chain"], 6e-30)
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "none.txt")
    path.write_text(path.read_text().replace("free_chain", "free_loop"))
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path)
    noise.write_spectra(path, result)
    path.write_text(path.read_text().rsplit("\n", 2)[0] + "\n1e7 nan 1 1 1 1 1\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path)


def test_log_interp_and_flicker_corner():
    fp = np.array([1e4, 1e5, 1e6, 1e7])
    flicker = 1e-12 * (1e4 / fp)
    found = noise.log_interp(np.array([3e4, 3e7]), fp, flicker)
    assert found == pytest.approx(1e-12 * 1e4 / np.array([3e4, 3e7]), rel=1e-9)
    # flicker of 1e-12 at 10 kHz falls to a white 1e-14 at 1 MHz
    assert noise.flicker_corner(fp, flicker, 1e-14) == pytest.approx(1e6, rel=1e-6)
    assert noise.flicker_corner(fp, flicker, 1e-15) == pytest.approx(1e7, rel=1e-6)
