import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from checks import thd

REPO = Path(__file__).resolve().parents[2]
FUNDAMENTAL = 100e3
PERIOD = 1 / FUNDAMENTAL
LIMIT_DB = -60


def write_wave(path, times, values):
    path.write_text(''.join(f' {t:.8e} {v:.8e} \n' for t, v in zip(times, values)))
    return path


def sine(path, harmonics=None, amplitude=0.5, periods=2, per_period=1000, closed=False):
    """One settling period with a decaying transient, then `periods` periods of a sine;
    harmonics maps order to amplitude relative to the fundamental."""
    count = round((1 + periods) * per_period) + closed
    times = np.arange(count) * (PERIOD / per_period)
    phase = 2 * math.pi * FUNDAMENTAL * times
    values = amplitude * np.sin(phase) + 0.3 * np.exp(-times / (PERIOD / 50))
    for order, relative in (harmonics or {}).items():
        values += relative * amplitude * np.sin(order * phase + 0.3 * order)
    return write_wave(path / 'wave.txt', times, values)


def measure(path):
    return thd.thd_db(*thd.read_wave(path), FUNDAMENTAL, PERIOD)


def run(*args):
    return subprocess.run([sys.executable, '-m', 'checks.thd', *map(str, args)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


# MEASURE

def test_pure_sine_has_no_distortion(tmp_path):
    assert measure(sine(tmp_path)) < -100


@pytest.mark.parametrize('harmonics, expected', [
    ({3: 0.01}, -40),
    ({2: 0.01, 5: 0.01}, 20 * math.log10(math.sqrt(2) * 0.01)),
    ({3: 0.01, 10: 0.1}, -40),
])
def test_harmonics_two_to_nine_count(tmp_path, harmonics, expected):
    assert measure(sine(tmp_path, harmonics)) == pytest.approx(expected, abs=0.01)


def test_hand_checked_point(tmp_path):
    wave = sine(tmp_path, {2: 0.03, 3: 0.04}, amplitude=1)
    assert measure(wave) == pytest.approx(-26.02, abs=0.01)


@pytest.mark.parametrize('factor, passes', [(1.02, False), (0.98, True)])
def test_limit_edges(tmp_path, factor, passes):
    assert (measure(sine(tmp_path, {3: 1e-3 * factor})) < LIMIT_DB) == passes


@pytest.mark.parametrize('per_period', [20, 1000])
def test_closing_end_point_is_left_out(tmp_path, per_period):
    wave = sine(tmp_path, {3: 0.01}, per_period=per_period, closed=True)
    assert measure(wave) == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize('shape, message', [
    (dict(periods=2.3), 'not a whole number'),
    (dict(periods=0.5), 'less than one'),
    (dict(per_period=16), 'samples per period'),
])
def test_unfit_records_fail(tmp_path, shape, message):
    with pytest.raises(thd.ThdError, match=message):
        measure(sine(tmp_path, **shape))


@pytest.mark.parametrize('shift, message', [(0.01, 'not uniform'), (-1.5, 'does not increase')])
def test_bad_time_axis_fails(tmp_path, shift, message):
    times, values = thd.read_wave(sine(tmp_path))
    times[2000] += shift * (times[1] - times[0])
    with pytest.raises(thd.ThdError, match=message):
        thd.thd_db(times, values, FUNDAMENTAL, PERIOD)


# COMMAND LINE

def test_command_line_prints_one_figure(tmp_path):
    done = run(sine(tmp_path, {3: 0.01}), '--fundamental', FUNDAMENTAL, '--start', PERIOD)
    assert done.returncode == 0
    assert done.stderr == ''
    name, value = done.stdout.split(' = ')
    assert name == 'thd_db' and done.stdout.count('\n') == 1
    assert float(value) == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize('text, message', [
    (None, 'No such file'),
    ('', 'no samples'),
    (' 0.0 1.0 \n 1e-8 abc \n', 'not a pair of numbers'),
    (' 0.0 1.0 \n 1e-8 1.0 2.0 \n', '3 columns'),
    (' 0.0 1.0 \n 1e-8 nan \n', 'not finite'),
])
def test_command_line_fails_on_bad_files(tmp_path, text, message):
    wave = tmp_path / 'wave.txt'
    if text is not None:
        wave.write_text(text)
    done = run(wave, '--fundamental', FUNDAMENTAL, '--start', PERIOD)
    assert done.returncode == 1
    assert done.stdout == ''
    assert done.stderr.startswith(f'thd: {wave}: ') and done.stderr.count('\n') == 1
    assert message in done.stderr
