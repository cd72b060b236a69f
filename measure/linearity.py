"""DNL and INL from the code histogram of a slow ramp, and SNDR, SFDR and ENOB from the FFT of a coherent sine."""

import argparse
import math
import sys

import numpy as np

from measure.frame import BITS, MeasureError

CODES = 2**BITS
TOP = CODES - 1
MIDSCALE = CODES // 2 - 0.5

# ramp acceptance
MIN_MEAN_HITS = 16
RAMP_SLACK = 4
MAX_OUT_OF_PLACE = 0.01

# sine acceptance
MIN_SAMPLES = 64
CLEAR_DB = 10.0

RAMP_FIGURES = ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "missing_codes")
SINE_FIGURES = ("sndr_db", "sfdr_db", "enob", "spur_bin", "spur_order", "fundamental_bin", "signal_dbfs")


def read_codes(path):
    """The codes of a record, one decimal integer in 0..1023 a line; blank lines are skipped."""
    try:
        with open(path, "rb") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    codes = []
    for number, raw in enumerate(lines, 1):
        try:
            text = raw.decode("ascii").strip()
        except UnicodeDecodeError:
            raise MeasureError(f"{path} line {number}: not plain text") from None
        if not text:
            continue
        if not text.isdigit() or int(text) > TOP:
            raise MeasureError(f"{path} line {number}: {text!r} is not a code in 0..{TOP}")
        codes.append(int(text))
    if not codes:
        raise MeasureError(f"{path} holds no codes")
    return np.array(codes, dtype=int)


def _check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("the record holds no codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > TOP:
        raise MeasureError(f"the record holds values that are not codes in 0..{TOP}")
    return codes


def ramp_linearity(codes):
    """DNL and INL, in LSB, of codes 1 to 1022 from the histogram of a slow ramp.

    Codes 0 and 1023 hold the over-range and are left out. DNL of code k is its hits over the mean
    hits of codes 1 to 1022, less one, so a missing code has DNL -1. INL is end-point: INL of code k
    is the running sum of DNL over codes 1 to k, which is the error of the transition from k up to
    k + 1, with the straight line through the transitions 0 to 1 and 1022 to 1023 removed so that
    both are 0. INL of code 1022 is therefore 0, and INL of code 1 equals its DNL.

    Returns the figures of RAMP_FIGURES and the arrays codes (1 to 1022), dnl, inl (one value for
    each of those codes) and hits (the whole histogram, 1024 bins). Where two codes share the worst
    value the lower code is named.
    """
    codes = _check_codes(codes)
    _check_ramp(codes)
    hits = np.bincount(codes, minlength=CODES)
    for code in (0, 1, TOP - 1, TOP):
        if hits[code] == 0:
            raise MeasureError(f"code {code} is never hit, and codes 0, 1, 1022 and 1023 must all be hit "
                               "to show that the ramp ran past both ends of the range")
    inner = hits[1:TOP].astype(float)
    mean_hits = inner.mean()
    if mean_hits < MIN_MEAN_HITS:
        raise MeasureError(f"the ramp gives {mean_hits:.3g} hits a code on average, fewer than {MIN_MEAN_HITS}")
    dnl = inner / mean_hits - 1
    inner_codes = np.arange(1, TOP)
    running = np.cumsum(dnl)
    inl = running - running[-1] * inner_codes / inner_codes[-1]
    dnl_at = int(np.argmax(np.abs(dnl)))
    inl_at = int(np.argmax(np.abs(inl)))
    return {"dnl_lsb": float(abs(dnl[dnl_at])), "dnl_code": int(inner_codes[dnl_at]),
            "inl_lsb": float(abs(inl[inl_at])), "inl_code": int(inner_codes[inl_at]),
            "missing_codes": int(np.count_nonzero(inner == 0)), "mean_hits": float(mean_hits),
            "codes": inner_codes, "dnl": dnl, "inl": inl, "hits": hits}


def _check_ramp(codes):
    """A ramp, rising or falling, lies close to its own sorted order.

    A sample is out of place when it is more than RAMP_SLACK codes from the code at its place in the
    sorted record. Noise near a transition moves a code by one or two, and a stray sample shifts the
    sorted order by one place only, so a slow ramp has almost none. A sine, a triangle or a ramp run
    twice has most of its samples out of place.
    """
    rising = np.sort(codes)
    out_of_place = min(np.mean(np.abs(codes - rising) > RAMP_SLACK),
                       np.mean(np.abs(codes - rising[::-1]) > RAMP_SLACK))
    if out_of_place > MAX_OUT_OF_PLACE:
        raise MeasureError(f"{out_of_place:.1%} of the samples are out of order, so the record is not a ramp")


def sine_spectrum(codes, cycles=None):
    """SNDR, SFDR and ENOB of a coherent sine with no window.

    The fundamental is the largest bin other than DC; if cycles is given it must be that bin. Noise
    and distortion are every other bin but DC. The spur that sets SFDR is named by its bin
    (spur_bin) and by the lowest harmonic order that aliases onto that bin (spur_order).

    Returns the figures of SINE_FIGURES, the power of each bin in LSB squared (power, N/2 + 1 bins)
    and the same relative to a full-scale sine of 512 LSB amplitude (spectrum_dbfs).
    """
    codes = _check_codes(codes)
    count = codes.size
    if count < MIN_SAMPLES:
        raise MeasureError(f"the record holds {count} samples, fewer than {MIN_SAMPLES}")
    if count & (count - 1):
        raise MeasureError(f"the record holds {count} samples, not a power of two")

    # one-sided power of each bin, in LSB squared
    power = np.abs(np.fft.rfft(codes - MIDSCALE))**2 / count**2
    power[1:-1] *= 2
    ac = power.copy()
    ac[0] = 0.0
    if not np.any(ac > 0):
        raise MeasureError("the record holds no signal, only a constant code")

    fundamental = int(np.argmax(ac))
    if cycles is not None and cycles != fundamental:
        raise MeasureError(f"the largest bin is {fundamental}, not the {cycles} cycles given")
    signal = ac[fundamental]
    others = ac.copy()
    others[fundamental] = 0.0
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    rest = others.sum()
    if rest == 0:
        raise MeasureError("the record holds no noise or distortion, which no quantised sine can do")
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    if sfdr < CLEAR_DB:
        raise MeasureError(f"the largest bin ({fundamental}) stands only {sfdr:.1f} dB above bin {spur_bin}, "
                           f"less than {CLEAR_DB:g} dB, so there is no clear fundamental")
    if fundamental % 2 == 0:
        raise MeasureError(f"the fundamental lies in bin {fundamental}, which shares a factor with {count} "
                           "samples, so the record repeats itself and its quantisation error is harmonic")
    sndr = 10 * math.log10(signal / rest)
    full_scale = (CODES / 2)**2 / 2
    spectrum = 10 * np.log10(np.maximum(power, full_scale * 1e-30) / full_scale)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02,
            "spur_bin": spur_bin, "spur_order": harmonic_order(spur_bin, fundamental, count),
            "fundamental_bin": fundamental, "signal_dbfs": float(spectrum[fundamental]),
            "power": power, "spectrum_dbfs": spectrum}


def harmonic_order(spur_bin, fundamental, count):
    """The lowest order h > 1 whose harmonic h * fundamental aliases onto spur_bin in a count-point FFT."""
    inverse = pow(fundamental, -1, count)
    orders = [order for order in (spur_bin * inverse % count, -spur_bin * inverse % count) if order > 1]
    return min(orders)


def measure_ramp(path):
    return ramp_linearity(read_codes(path))


def measure_sine(path, cycles=None):
    return sine_spectrum(read_codes(path), cycles)


def _printed(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.linearity", description=__doc__)
    parser.add_argument("--ramp", metavar="RAMP", help="codes of a slow ramp, one a line")
    parser.add_argument("--sine", metavar="SINE", help="codes of a coherent sine, one a line")
    parser.add_argument("--cycles", type=int, metavar="M", help="cycles of the sine in the record")
    args = parser.parse_args(argv)
    if not (args.ramp or args.sine):
        parser.error("give --ramp, --sine or both")
    if args.cycles is not None and not args.sine:
        parser.error("--cycles needs --sine")
    lines = []
    try:
        if args.ramp:
            found = measure_ramp(args.ramp)
            lines += [f"{name} = {_printed(found[name])}" for name in RAMP_FIGURES]
        if args.sine:
            found = measure_sine(args.sine, args.cycles)
            lines += [f"{name} = {_printed(found[name])}" for name in SINE_FIGURES]
    except MeasureError as error:
        print(f"error: measure.linearity: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
