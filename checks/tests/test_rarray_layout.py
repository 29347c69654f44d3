import subprocess
import sys

import pytest

from checks.tests.test_bench import REPO

CONFIG = 'signoff/bw3_lpf.toml'
TABLE = REPO / 'cells' / 'bw3_lpf.units.json'
ARRAYS = [f'bw3_lpf_rarray{i}' for i in (1, 2, 3)]


def built(cell):
    path = REPO / 'build' / 'gds' / f'{cell}.gds'
    assert path.is_file(), f'{path} not found, run make layout'
    return path


def test_built_arrays_meet_the_layout_rules():
    done = subprocess.run([sys.executable, '-m', 'checks.layout_rules', *map(str, map(built, ARRAYS))],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [line.split(':')[1].strip() for line in done.stdout.splitlines()] == ARRAYS


@pytest.fixture(scope='module')
def extracted():
    for cell in ARRAYS:
        built(cell)
    done = subprocess.run(['signoff', 'extract', CONFIG, *ARRAYS], cwd=REPO, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return [REPO / 'build' / 'extracted' / f'{cell}.spice' for cell in ARRAYS]


def test_extracted_arrays_hold_the_units_of_the_table(extracted):
    done = subprocess.run([sys.executable, '-m', 'checks.rarray_units', str(TABLE), *map(str, extracted)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == len(ARRAYS), done.stdout
    assert all(' pass ' in line for line in done.stdout.splitlines()), done.stdout
