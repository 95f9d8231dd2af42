import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import spectrum  # noqa: E402

SIZE = 8192


def tone(amplitude, frequency_bin, phase=0.3):
    n = np.arange(SIZE)
    return amplitude * np.sin(2.0 * math.pi * frequency_bin * n / SIZE + phase)


def test_known_tone_in_known_noise():
    # two in-band tones 60 dB under the signal make noise of 2e-6 of its power
    record = tone(0.5, 9) + tone(0.5e-3, 4, 1.0) + tone(0.5e-3, 25, 2.0)
    assert spectrum.figures(record, 9, 2, 32)["sndr_db"] == pytest.approx(10 * math.log10(1 / 2e-6), abs=0.1)


def test_halved_amplitude_loses_six_db():
    noise = tone(0.5e-3, 4, 1.0) + tone(0.5e-3, 25, 2.0)
    full = spectrum.figures(tone(0.5, 9) + noise, 9, 2, 32)["sndr_db"]
    half = spectrum.figures(tone(0.25, 9) + noise, 9, 2, 32)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_harmonics_read_against_the_tone():
    record = tone(0.5, 9) + tone(0.5e-4, 18, 0.7) + tone(0.5e-3, 27, 1.1) + tone(0.5e-3, 5, 1.0)
    found = spectrum.figures(record, 9, 2, 32)
    assert found["hd2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert found["sndr_db"] == pytest.approx(-10 * math.log10(1e-8 + 1e-6 + 1e-6), abs=0.1)


def test_noise_outside_the_band_is_left_out():
    clean = spectrum.figures(tone(0.5, 9) + tone(0.5e-3, 4, 1.0), 9, 2, 32)["sndr_db"]
    with_far = spectrum.figures(tone(0.5, 9) + tone(0.5e-3, 4, 1.0) + tone(0.1, 200), 9, 2, 32)["sndr_db"]
    assert with_far == pytest.approx(clean, abs=0.05)


def test_tone_off_its_bin_spreads_into_the_noise():
    noise = tone(0.5e-3, 4, 1.0) + tone(0.5e-3, 25, 2.0)
    on_bin = spectrum.figures(tone(0.5, 9) + noise, 9, 2, 32)["sndr_db"]
    off_bin = spectrum.figures(tone(0.5, 9.5) + noise, 9, 2, 32)["sndr_db"]
    assert off_bin < on_bin - 10.0


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        spectrum.figures(tone(0.5, 9), 31, 2, 32)
    with pytest.raises(ValueError):
        spectrum.figures(tone(0.5, 9), 3, 2, 32)


def test_bit_file_is_read_from_its_last_samples(tmp_path):
    bits = np.where(np.arange(SIZE + 10) % 3 == 0, 1.0, -1.0)
    path = tmp_path / "bits.txt"
    np.savetxt(path, np.column_stack([np.arange(bits.size) * 1e-6, bits]))
    read = spectrum.read_bits(path, SIZE)
    assert read.size == SIZE
    assert np.array_equal(read, bits[-SIZE:])


@pytest.mark.parametrize("content", ["", "0 1\n1 -1\n", "0 1\n1 0.5\n" * 5000, "0\n1\n" * 5000, "0 x\n" * 9000])
def test_short_garbled_or_empty_records_fail(tmp_path, content):
    path = tmp_path / "bits.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        spectrum.read_bits(path, SIZE)


def test_missing_record_fails(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "missing.txt")]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_model_record_reads_its_bit_column_as_plus_minus_one(tmp_path):
    bits = np.where(np.arange(SIZE) % 4 == 0, 0.0, 1.0)
    table = np.column_stack([np.zeros(SIZE), np.zeros(SIZE), bits, np.full(SIZE, 0.5), np.ones(SIZE)])
    path = tmp_path / "model.txt"
    np.savetxt(path, table)
    read = spectrum.read_bits(path, SIZE, column=2)
    assert np.array_equal(read, 2.0 * bits - 1.0)
    with pytest.raises(ValueError):
        spectrum.read_bits(path, SIZE, column=3)


def test_signal_bins_widen_with_the_half_width():
    # A tone 3 bins off spreads a sixth of its power into each side bin under
    # the Hann window, so half width 2 takes a sixth of it as signal and half
    # width 3 all but the far sixth.
    record = tone(0.5, 9) + tone(0.5e-3, 12, 1.0) + tone(0.5e-3, 25, 2.0)
    narrow = spectrum.figures(record, 9, 2, 32, signal_half_width=2)["sndr_db"]
    wide = spectrum.figures(record, 9, 2, 32, signal_half_width=3)["sndr_db"]
    assert narrow == pytest.approx(-10 * math.log10(1e-6 * (5 / 6 + 1)), abs=0.05)
    assert wide == pytest.approx(-10 * math.log10(1e-6 * (1 / 6 + 1)), abs=0.05)


def first_order_bits(signal):
    state, bits = 0.0, np.empty(signal.size)
    for index, value in enumerate(signal):
        bits[index] = 1.0 if state >= 0.0 else -1.0
        state += value - bits[index]
    return bits


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_phase_summary_takes_the_lowest_record_in_either_order(order):
    results = [{"sndr_db": 77.0, "hd3_dbc": -81.0}, {"sndr_db": 83.0, "hd3_dbc": -95.0}]
    summary = spectrum.phase_summary([results[index] for index in order])
    assert summary["sndr_db"] == 77.0
    assert summary["hd3_dbc"] == -81.0
    assert summary["sndr_highest_db"] == 83.0
    # noise powers of 2.0e-8 and 5.0e-9 of the tone average to 1.25e-8
    assert summary["sndr_power_mean_db"] == pytest.approx(-10 * math.log10((10**-7.7 + 10**-8.3) / 2), abs=1e-9)
    assert summary["sndr_power_mean_db"] == pytest.approx(79.03, abs=0.01)
    assert summary["phases"] == 2


def test_phase_summary_of_nothing_or_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        spectrum.phase_summary([])
    with pytest.raises(ValueError):
        spectrum.phase_summary([{"sndr_db": 80.0}, {"sndr_db": float("nan")}])


def test_several_records_print_the_lowest_and_the_spread(tmp_path, capsys):
    paths = []
    for index, interferer in enumerate((1e-4, 3e-3)):
        bits = first_order_bits(tone(0.5, 9) + tone(interferer, 20, 0.4))
        path = tmp_path / f"bits{index}.txt"
        np.savetxt(path, np.column_stack([np.arange(SIZE), bits]))
        paths.append(path)
    single = [spectrum.figures(spectrum.read_bits(path, SIZE), 9, 2, 32)["sndr_db"] for path in paths]
    assert spectrum.main([str(path) for path in paths]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert single[0] > single[1] + 10.0
    assert float(printed["sndr_db"]) == pytest.approx(min(single), abs=1e-3)
    assert float(printed["sndr_highest_db"]) == pytest.approx(max(single), abs=1e-3)
    assert printed["phases"] == "2"
    assert spectrum.main([str(paths[0]), str(tmp_path / "missing.txt")]) == 1
