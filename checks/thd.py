import argparse
import math
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 10)
MIN_SAMPLES_PER_PERIOD = 20  # keeps harmonic 9 below Nyquist
STEP_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-5
RATIO_FLOOR = 1e-15


class ThdError(Exception):
    pass


def read_wave(path):
    """Times and values of a two-column file as ngspice's wrdata writes it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ThdError(error.strerror) from None
    except UnicodeDecodeError:
        raise ThdError('not a text file') from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ThdError(f'line {number}: {len(fields)} columns, expected time and value')
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ThdError(f'line {number}: {line.strip()!r} is not a pair of numbers') from None
        if not all(math.isfinite(x) for x in row):
            raise ThdError(f'line {number}: {line.strip()!r} is not finite')
        rows.append(row)
    if not rows:
        raise ThdError('no samples')
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def thd_db(times, values, fundamental, start):
    """THD over harmonics 2 to 9 of the whole periods from start to the end of the record."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise ThdError(f'fundamental {fundamental} Hz is not a positive frequency')
    if not math.isfinite(start):
        raise ThdError(f'start {start} s is not a time')
    if len(times) < 2:
        raise ThdError('fewer than two samples')
    steps = np.diff(times)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ThdError(f'time does not increase at {times[index]:.9g} s')

    # WINDOW
    period = 1 / fundamental
    first = int(np.searchsorted(times, start - steps[-1] / 2))
    count = len(times) - first
    step = (times[-1] - times[first]) / (count - 1) if count > 1 else steps[-1]
    spread = np.max(np.abs(steps[first:] - step), initial=0) / step
    if spread > STEP_TOLERANCE:
        raise ThdError(f'sampling after {start:.6g} s is not uniform: '
                       f'the step varies by {spread:.3g} of itself')
    if period / step < MIN_SAMPLES_PER_PERIOD:
        raise ThdError(f'{period / step:.3g} samples per period, fewer than {MIN_SAMPLES_PER_PERIOD}')
    span = count * step / period
    covered = (times[-1] - times[first]) / period
    if span < 1 - PERIOD_TOLERANCE:
        raise ThdError(f'{covered:.6g} periods after {start:.6g} s, less than one')
    # A record that ends exactly N periods after its first sample repeats that
    # sample's phase at its end; the first sample is then left out.
    miss, size = min((abs(n * step / period - round(n * step / period)), n) for n in (count, count - 1))
    if miss > PERIOD_TOLERANCE:
        raise ThdError(f'{covered:.6g} periods after {start:.6g} s, not a whole number')
    periods = round(size * step / period)
    window = values[-size:]

    # SPECTRUM
    spectrum = np.abs(np.fft.rfft(window - window.mean()))
    if spectrum[periods] == 0:
        raise ThdError('no fundamental')
    harmonics = spectrum[[h * periods for h in HARMONICS]]
    ratio = math.sqrt(np.sum(harmonics ** 2)) / spectrum[periods]
    # a perfect sine reads -300 dB rather than -inf
    return 20 * math.log10(max(ratio, RATIO_FLOOR))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog='python3 -m checks.thd',
        description='THD of a transient wave over whole periods, by a coherent FFT.')
    parser.add_argument('file', metavar='FILE', help="output of ngspice's wrdata: time and value")
    parser.add_argument('--fundamental', metavar='HZ', type=float, required=True)
    parser.add_argument('--start', metavar='SECONDS', type=float, required=True,
                        help='end of the settling part')
    args = parser.parse_args(argv)

    try:
        times, values = read_wave(args.file)
        result = thd_db(times, values, args.fundamental, args.start)
    except ThdError as error:
        print(f'thd: {args.file}: {error}', file=sys.stderr)
        return 1
    print(f'thd_db = {result:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
