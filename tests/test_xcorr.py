# Crosscorrelator tests

import math

import numpy as np
import pytest

from tafxc import xcorr
from tafxc.xcorr import Record, XcorrError

FS = 192e6
AVERAGES = 200


def length():
    return xcorr.segment_length(FS)


def tone(frequency, power, count, phase=0.0):
    times = np.arange(count) / FS
    return math.sqrt(power) * np.exp(1j * (2 * np.pi * frequency * times + phase))


def noise(density, count, seed):
    """Complex white noise of a given density in W/Hz into 1 ohm."""
    generator = np.random.default_rng(seed)
    sigma = math.sqrt(density * FS / 2)
    return sigma * (generator.standard_normal(count) + 1j * generator.standard_normal(count))


def bin_frequency(number):
    return number * FS / length()


# window and resolution

def test_segment_gives_the_resolution_bandwidth():
    print("a Hann segment whose noise bandwidth is 1 MHz")
    weights = xcorr.window(length())
    enbw = FS * np.sum(weights ** 2) / np.sum(weights) ** 2
    assert enbw == pytest.approx(1e6, rel=0.01)


# known answers

def test_tone_in_independent_noise_keeps_its_power():
    print("a -20 dBW tone in independent noise of both receivers")
    count = AVERAGES * length()
    power = 0.01
    frequency = bin_frequency(10)
    first = tone(frequency, power, count) + noise(1e-9, count, 1)
    second = tone(frequency, power, count) + noise(1e-9, count, 2)
    spectrum = xcorr.crosscorrelate(Record(FS, first, second), AVERAGES)
    index = xcorr.bin_of(spectrum, frequency)
    assert abs(spectrum.cross[index]) == pytest.approx(power, rel=0.05)
    # the independent noise falls as the square root of the averages
    floor = np.median(np.abs(spectrum.cross))
    assert floor < 1e-9 * 1e6 / math.sqrt(AVERAGES) * 2
    assert np.median(spectrum.auto_first) == pytest.approx(1e-9 * 1e6, rel=0.15)


def test_common_noise_stays_at_its_density():
    print("noise common to both receivers, under much larger independent noise")
    count = AVERAGES * length()
    common = noise(1e-10, count, 3)
    first = common + noise(1e-9, count, 4)
    second = common + noise(1e-9, count, 5)
    spectrum = xcorr.crosscorrelate(Record(FS, first, second), AVERAGES)
    assert np.mean(spectrum.cross.real) == pytest.approx(1e-10 * 1e6, rel=0.1)
    assert np.mean(spectrum.auto_first) == pytest.approx(1.1e-9 * 1e6, rel=0.05)


def test_tone_lands_on_its_own_side_with_its_phase():
    print("a tone at +12 bins, 60 degrees ahead in the first receiver")
    count = 4 * length()
    frequency = bin_frequency(12)
    first = tone(frequency, 1.0, count, math.radians(60))
    second = tone(frequency, 1.0, count)
    spectrum = xcorr.crosscorrelate(Record(FS, first, second), 4)
    upper, lower = xcorr.bin_of(spectrum, frequency), xcorr.bin_of(spectrum, -frequency)
    assert abs(spectrum.cross[upper]) == pytest.approx(1.0, rel=1e-6)
    assert abs(spectrum.cross[lower]) < 1e-9
    assert math.degrees(np.angle(spectrum.cross[upper])) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_of_two_tones_and_a_spur():
    print("tones of 0 dB at +20 and +30 bins and a spur 70 dB down at +10 bins")
    count = 4 * length()
    signal = tone(bin_frequency(20), 1.0, count) + tone(bin_frequency(30), 1.0, count) + tone(bin_frequency(10), 1e-7, count)
    spectrum = xcorr.crosscorrelate(Record(FS, signal, signal), 4)
    assert xcorr.sfdr_db(spectrum, [bin_frequency(20), bin_frequency(30)]) == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_sfdr_takes_the_weaker_tone(first, second):
    print(f"tones of {first} and {second} W, a spur of 1e-6 W")
    count = 4 * length()
    signal = tone(bin_frequency(20), first, count) + tone(bin_frequency(30), second, count) + tone(bin_frequency(-7), 1e-6, count)
    spectrum = xcorr.crosscorrelate(Record(FS, signal, signal), 4)
    assert xcorr.sfdr_db(spectrum, [bin_frequency(20), bin_frequency(30)]) == pytest.approx(10 * math.log10(0.5e6), abs=0.01)


@pytest.mark.parametrize("first, second", [(1e-6, 1e-7), (1e-7, 1e-6)])
def test_sfdr_takes_the_larger_spur(first, second):
    print(f"spurs of {first} and {second} W against a 1 W tone")
    count = 4 * length()
    signal = tone(bin_frequency(20), 1.0, count) + tone(bin_frequency(10), first, count) + tone(bin_frequency(-40), second, count)
    spectrum = xcorr.crosscorrelate(Record(FS, signal, signal), 4)
    assert xcorr.sfdr_db(spectrum, [bin_frequency(20)]) == pytest.approx(60.0, abs=0.01)


def test_tone_between_bins_is_refused():
    print("a tone half a bin off the grid")
    count = 4 * length()
    signal = tone(bin_frequency(20.5), 1.0, count)
    spectrum = xcorr.crosscorrelate(Record(FS, signal, signal), 4)
    with pytest.raises(XcorrError):
        xcorr.sfdr_db(spectrum, [bin_frequency(20.5)])


# bad records

def write_record(path, lines, fs=FS):
    path.write_text(f"# fs_hz {fs:g}\n" + "".join(line + "\n" for line in lines))


def test_record_is_read_back(tmp_path):
    print("a record of two samples")
    path = tmp_path / "record.txt"
    write_record(path, ["1 2 3 4", "-1 -2 -3 -4"])
    record = xcorr.read_record(path)
    assert record.fs_hz == FS
    assert list(record.first) == [1 + 2j, -1 - 2j]
    assert list(record.second) == [3 + 4j, -3 - 4j]


@pytest.mark.parametrize("case", ["missing", "no rate", "three columns", "garbled", "not finite", "empty"])
def test_bad_record_fails(tmp_path, case):
    print(f"a record that is {case}")
    path = tmp_path / "record.txt"
    if case == "no rate":
        path.write_text("1 2 3 4\n")
    elif case == "three columns":
        write_record(path, ["1 2 3 4", "1 2 3"])
    elif case == "garbled":
        write_record(path, ["1 2 3 4", "1 2 banana 4"])
    elif case == "not finite":
        write_record(path, ["1 2 3 4", "1 2 nan 4"])
    elif case == "empty":
        write_record(path, [])
    with pytest.raises(XcorrError):
        xcorr.read_record(path)


def test_record_too_short_for_the_averages_fails():
    print("a record one sample short of the averages")
    count = AVERAGES * length() - 1
    signal = tone(bin_frequency(10), 1.0, count)
    with pytest.raises(XcorrError):
        xcorr.crosscorrelate(Record(FS, signal, signal), AVERAGES)
