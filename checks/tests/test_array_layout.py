import subprocess
import sys

import pytest

from checks.tests.test_bench import REPO

CONFIG = 'signoff/bw3_lpf.toml'
TABLE = REPO / 'cells' / 'bw3_lpf.units.json'
RARRAYS = [f'bw3_lpf_rarray{i}' for i in (1, 2, 3)]
CARRAYS = [f'bw3_lpf_carray{i}' for i in (1, 2, 3)]


def built(cell):
    path = REPO / 'build' / 'gds' / f'{cell}.gds'
    assert path.is_file(), f'{path} not found, run make layout'
    return path


def run(*arguments):
    return subprocess.run([sys.executable, '-m', *map(str, arguments)], cwd=REPO, capture_output=True,
                          text=True, timeout=120)


def test_built_arrays_meet_the_layout_rules():
    done = run('checks.layout_rules', *map(built, RARRAYS + CARRAYS))
    assert done.returncode == 0, done.stdout + done.stderr
    assert [line.split(':')[1].strip() for line in done.stdout.splitlines()] == RARRAYS + CARRAYS


@pytest.fixture(scope='module')
def extracted():
    for cell in RARRAYS + CARRAYS:
        built(cell)
    done = subprocess.run(['signoff', 'extract', CONFIG, *RARRAYS, *CARRAYS], cwd=REPO,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return {cell: REPO / 'build' / 'extracted' / f'{cell}.spice' for cell in RARRAYS + CARRAYS}


def test_extracted_resistor_arrays_hold_the_units_of_the_table(extracted):
    done = run('checks.rarray_units', TABLE, *(extracted[cell] for cell in RARRAYS))
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == len(RARRAYS), done.stdout
    assert all(' pass ' in line for line in done.stdout.splitlines()), done.stdout


def test_extracted_capacitor_arrays_hold_the_units_of_the_table(extracted):
    done = run('checks.carray_caps', TABLE, *(extracted[cell] for cell in CARRAYS))
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    passes = [line for line in done.stdout.splitlines() if line.endswith('dummies)')]
    assert [line.split(':')[1].strip() for line in passes] == CARRAYS, done.stdout
    # every group of the table on both sides, and the parasitics side by side
    for cell in CARRAYS:
        counts = [line for line in done.stdout.splitlines() if line.startswith(f'carray caps: {cell}: ')
                  and ' units x ' in line]
        assert len(counts) == 10, counts
        assert any('parasitics VGP-OUTP' in line and f'carray caps: {cell}:' in line
                   for line in done.stdout.splitlines())
