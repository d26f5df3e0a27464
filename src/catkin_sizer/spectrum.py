"""Coherent spectrum figures"""

import math
from dataclasses import dataclass

import numpy as np

from catkin_sizer.trajectory import BITS

CODES = 2 ** BITS
RECORD_LENGTH = 128
INPUT_CYCLES = 61


class SpectrumError(ValueError):
    pass


@dataclass
class SpectrumFigures:
    sndr_db: np.ndarray
    sfdr_db: np.ndarray
    enob_bits: np.ndarray


def check_record(length, cycles):
    if length != RECORD_LENGTH:
        raise SpectrumError(f"spectrum: a record holds {RECORD_LENGTH} points, got {length}")
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"spectrum: the input's cycle count must lie between 0 and {length // 2}, got {cycles}")
    if math.gcd(int(cycles), int(length)) != 1:
        raise SpectrumError(f"spectrum: {cycles} input cycles in {length} points are not coprime, so the record "
                            "repeats the same few samples and does not see every code")


def coherent_sine(full_scale, amplitude_dbfs=-0.5, phase=0.0, length=RECORD_LENGTH, cycles=INPUT_CYCLES):
    """The differential input of a coherent record in V.

    full_scale is the peak-to-peak range of the converter (2 beta VDD), so 0 dBFS is a sine of full_scale / 2 peak.
    phase is in radians at the first sample.
    """
    if not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"spectrum: the input's cycle count must be a whole number, got {cycles!r}")
    check_record(length, cycles)
    if not 0 < full_scale < math.inf:
        raise SpectrumError(f"spectrum: the full scale must be positive and finite, got {full_scale}")
    amplitude = full_scale / 2 * 10 ** (amplitude_dbfs / 20)
    samples = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * samples / length + phase)


def spectrum_figures(codes, cycles=INPUT_CYCLES):
    """SNDR and SFDR in dB and ENOB in bits of coherent records of output codes, over the last axis.

    Definitions:
    - the record is taken as it is, with no window;
    - the power of each bin is the one-sided power, twice |X_k|^2 / N^2 below Nyquist and |X_k|^2 / N^2 at Nyquist;
    - the DC bin is left out;
    - the signal is the one bin at the input's cycle count;
    - SNDR is the signal over the sum of every other bin from bin 1 up to and including Nyquist;
    - SFDR is the signal over the largest other bin in that band, harmonic or not;
    - ENOB = (SNDR - 1.76) / 6.02.

    codes is shaped (..., 128) with whole numbers from 0 to 63, and the figures come back shaped (...).
    """
    codes = np.asarray(codes)
    if codes.ndim == 0:
        raise SpectrumError("spectrum: expected a record of codes, got a single number")
    if not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"spectrum: the input's cycle count must be a whole number, got {cycles!r}")
    check_record(codes.shape[-1], cycles)
    if codes.dtype.kind not in "iuf" or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise SpectrumError("spectrum: codes must be whole numbers")
    if np.any((codes < 0) | (codes > CODES - 1)):
        outside = codes[(codes < 0) | (codes > CODES - 1)]
        raise SpectrumError(f"spectrum: codes must lie between 0 and {CODES - 1}, got {outside.ravel()[:5].tolist()}")

    # Take the one-sided power of each bin
    length = codes.shape[-1]
    transform = np.fft.rfft(codes.astype(float), axis=-1)
    power = 2 * np.abs(transform) ** 2 / length ** 2
    power[..., length // 2] /= 2

    # Split the signal from the rest of the band
    signal = power[..., cycles]
    others = np.delete(power[..., 1:], cycles - 1, axis=-1)
    if np.any(signal <= 0):
        raise SpectrumError("spectrum: a record holds no power at the input's bin")
    with np.errstate(divide="ignore"):
        sndr = 10 * np.log10(signal / others.sum(axis=-1))
        sfdr = 10 * np.log10(signal / others.max(axis=-1))
    return SpectrumFigures(sndr, sfdr, (sndr - 1.76) / 6.02)
