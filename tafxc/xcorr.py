# FX crosscorrelator

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RBW_HZ = 1e6
AVERAGES = 1000
# bins on each side of a tone that its Hann main lobe covers
LOBE = 1


class XcorrError(Exception):
    pass


@dataclass
class Record:
    """Complex baseband samples of both receivers."""
    fs_hz: float
    first: np.ndarray
    second: np.ndarray


@dataclass
class Spectrum:
    """Averaged spectra, in watts per bin into 1 ohm for a tone, with the bins in order of frequency."""
    frequencies: np.ndarray
    cross: np.ndarray
    auto_first: np.ndarray
    auto_second: np.ndarray
    averages: int
    rbw_hz: float


def read_record(path):
    """Read a record written by the model: a line '# fs_hz VALUE', then one line 'I1 Q1 I2 Q2' per sample."""
    path = Path(path)
    if not path.is_file():
        raise XcorrError(f"no record at {path}")
    fs_hz, rows = None, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                if len(words) == 3 and words[1] == "fs_hz":
                    fs_hz = _float(words[2], path, number)
                continue
            if len(words) != 4:
                raise XcorrError(f"{path}:{number}: {len(words)} values where I1 Q1 I2 Q2 need 4")
            rows.append([_float(word, path, number) for word in words])
    if fs_hz is None or not fs_hz > 0:
        raise XcorrError(f"{path} gives no sample rate")
    if not rows:
        raise XcorrError(f"{path} holds no samples")
    table = np.array(rows)
    return Record(fs_hz, table[:, 0] + 1j * table[:, 1], table[:, 2] + 1j * table[:, 3])


def _float(word, path, number):
    try:
        value = float(word)
    except ValueError:
        raise XcorrError(f"{path}:{number}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise XcorrError(f"{path}:{number}: {word!r} is not finite")
    return value


def window(length):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def segment_length(fs_hz, rbw_hz=RBW_HZ):
    """FFT length whose Hann window has an equivalent noise bandwidth of rbw_hz."""
    weights = window(1024)
    enbw_bins = len(weights) * np.sum(weights ** 2) / np.sum(weights) ** 2
    return int(round(enbw_bins * fs_hz / rbw_hz))


def crosscorrelate(record, averages=AVERAGES, rbw_hz=RBW_HZ):
    """Average the conjugate product of both receivers' windowed FFTs over non-overlapping segments."""
    length = segment_length(record.fs_hz, rbw_hz)
    if length < 8:
        raise XcorrError(f"a sample rate of {record.fs_hz:g} Hz is too low for a {rbw_hz:g} Hz RBW")
    if len(record.first) != len(record.second):
        raise XcorrError("the two receivers' records differ in length")
    if averages < 1 or len(record.first) < averages * length:
        raise XcorrError(f"{averages} averages of {length} samples need {averages * length} samples, "
                         f"the record holds {len(record.first)}")
    weights = window(length)
    scale = 1 / np.sum(weights)
    cross = np.zeros(length, complex)
    auto_first = np.zeros(length)
    auto_second = np.zeros(length)
    for start in range(0, averages * length, length):
        first = np.fft.fft(weights * record.first[start:start + length]) * scale
        second = np.fft.fft(weights * record.second[start:start + length]) * scale
        cross += first * np.conj(second)
        auto_first += np.abs(first) ** 2
        auto_second += np.abs(second) ** 2
    order = np.fft.fftshift(np.arange(length))
    frequencies = np.fft.fftshift(np.fft.fftfreq(length, 1 / record.fs_hz))
    return Spectrum(frequencies, cross[order] / averages, auto_first[order] / averages, auto_second[order] / averages,
                    averages, rbw_hz)


def bin_of(spectrum, frequency):
    """Index of the bin that a frequency falls on, within a hundredth of a bin."""
    step = spectrum.frequencies[1] - spectrum.frequencies[0]
    place = (frequency - spectrum.frequencies[0]) / step
    index = int(round(place))
    if not 0 <= index < len(spectrum.frequencies):
        raise XcorrError(f"{frequency:g} Hz is outside the spectrum")
    if abs(place - index) > 0.01:
        raise XcorrError(f"{frequency:g} Hz falls between bins {step:g} Hz apart, so its power would scallop")
    return index


def sfdr_db(spectrum, tones):
    """Weaker tone against the largest bin of the crosscorrelated spectrum away from the tones and DC, in dB."""
    if not tones:
        raise XcorrError("no tone given")
    magnitude = np.abs(spectrum.cross)
    if not np.all(np.isfinite(magnitude)):
        raise XcorrError("the spectrum holds a value that is not finite")
    indices = [bin_of(spectrum, tone) for tone in tones]
    wanted = min(magnitude[index] for index in indices)
    others = np.ones(len(magnitude), bool)
    for index in [*indices, bin_of(spectrum, 0.0)]:
        others[max(index - LOBE, 0):index + LOBE + 1] = False
    if not others.any():
        raise XcorrError("the tones leave no bin to compare against")
    spur = np.max(magnitude[others])
    if not wanted > 0 or not spur > 0:
        raise XcorrError(f"a tone of {wanted:g} against a largest spur of {spur:g} gives no ratio")
    return 10 * math.log10(wanted / spur)


def main():
    parser = argparse.ArgumentParser(description="FX crosscorrelator of the model's records")
    parser.add_argument("record")
    parser.add_argument("--tone", type=float, action="append", required=True, help="tone frequency in Hz, repeated")
    parser.add_argument("--averages", type=int, default=AVERAGES)
    parser.add_argument("--rbw", type=float, default=RBW_HZ)
    options = parser.parse_args()
    try:
        print(f"xcorr: reading {options.record}", flush=True)
        spectrum = crosscorrelate(read_record(options.record), options.averages, options.rbw)
        print(f"sfdr_db = {sfdr_db(spectrum, options.tone):.2f}")
    except XcorrError as error:
        print(f"xcorr: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
