import json
import re
import subprocess

import pytest

from checks.tests.test_bench import BENCHES, REPO

TOOL = REPO / 'target' / 'release' / 'maeladdertile'
CELLS = ['miller_ota', 'gm_bias', 'trim_switch', 'bw3_lpf']
CODES = 16
PART = 2  # codes in each of the runs that go together, each well within its time-out
F3DB_TOLERANCE = 0.05  # of the predicted f3db
STEP_TOLERANCE = 0.01  # of the predicted step


def steps(f3db):
    return [f3db[k] / f3db[k + 1] - 1 for k in range(len(f3db) - 1)]


def step_differences(sweep):
    """Measured step against predicted step, in percent of the predicted step."""
    return [100 * (got / want - 1)
            for got, want in zip(steps(sweep['measured']), steps(sweep['predicted']))]


def table(sweep):
    measured, predicted = sweep['measured'], sweep['predicted']
    measured_steps, predicted_steps = steps(measured), steps(predicted)
    differences = step_differences(sweep)
    lines = ['code  f3db MHz  predicted MHz  step %  predicted step %  difference % of step']
    for k in range(CODES):
        row = f'{k:4d}  {measured[k] / 1e6:8.5f}  {predicted[k] / 1e6:13.5f}'
        if k < CODES - 1:
            row += (f'  {100 * measured_steps[k]:6.3f}  {100 * predicted_steps[k]:16.3f}'
                    f'  {differences[k]:+20.2f}')
        lines.append(row)
    return '\n'.join(lines)


def part_deck(folder, first):
    """codes.sp cut to the codes from first on, PART of them, so that the parts run together."""
    text = (BENCHES / 'codes.sp').read_text()
    names = ' '.join(f'f3db_mhz_{k}' for k in range(first, first + PART))
    for old, replacement in (('let code = 0\n', f'let code = {first}\n'),
                             ('while code < 16\n', f'while code < {first + PART}\n'),
                             (f"* figures: {' '.join(f'f3db_mhz_{k}' for k in range(CODES))}\n",
                              f'* figures: {names}\n')):
        assert text.count(old) == 1, old
        text = text.replace(old, replacement)
    deck = folder / f'codes_from_{first}.sp'
    deck.write_text(text)
    return deck


@pytest.fixture(scope='module')
def sweep(tmp_path_factory, kit_header, run_together):
    assert TOOL.is_file(), f'{TOOL} not found, run make synth'
    build = tmp_path_factory.mktemp('build')
    done = subprocess.run([str(TOOL), 'synth', 'filters/bw3_lpf.toml', '--build', str(build)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    plan = json.loads((build / 'bw3_lpf' / 'trim.json').read_text())
    units = json.loads((build / 'bw3_lpf' / 'units.json').read_text())

    # the bench runs the committed netlist, so the prediction must come from the same table
    committed = json.loads((REPO / 'cells' / 'bw3_lpf.units.json').read_text())
    units.pop('generated')
    committed.pop('generated')
    assert units == committed, 'cells/bw3_lpf.units.json differs from what the tool makes now'

    # one netlist with every cell the filter places
    folder = tmp_path_factory.mktemp('codes')
    netlist = folder / 'bw3_lpf_cells.spice'
    netlist.write_text(''.join((REPO / 'cells' / f'{cell}.spice').read_text() for cell in CELLS))
    variables = dict(SIGNOFF_HEADER=str(kit_header), SIGNOFF_NETLIST=str(netlist))
    parts = run_together({first: (part_deck(folder, first), folder / f'run_{first}', variables)
                          for first in range(0, CODES, PART)})
    printed = {}
    for first, done in parts.items():
        assert done.returncode == 0, done.stderr
        printed.update(re.findall(r'^f3db_mhz_(\d+) = (\S+)$', done.stdout, re.M))
    assert sorted(printed, key=int) == [str(k) for k in range(CODES)], printed

    codes = sorted(plan['codes'], key=lambda code: code['code'])
    assert [code['code'] for code in codes] == list(range(CODES))
    # the bench runs at tt, so the prediction is the one with the typical switch
    return {'measured': [float(printed[str(k)]) * 1e6 for k in range(CODES)],
            'predicted': [code['f3db_hz'] for code in codes]}


def test_f3db_near_prediction(sweep):
    print('\nbw3_lpf trim codes at tt, 27 C, 1.8 V\n' + table(sweep))
    far = [(k, got / want - 1) for k, (got, want)
           in enumerate(zip(sweep['measured'], sweep['predicted']))
           if abs(got / want - 1) > F3DB_TOLERANCE]
    assert not far, f'f3db off the prediction at (code, error) {far}\n{table(sweep)}'


def test_f3db_falls_with_code(sweep):
    measured = sweep['measured']
    rising = [k for k in range(CODES - 1) if measured[k + 1] >= measured[k]]
    assert not rising, f'f3db does not fall from code {rising}\n{table(sweep)}'


@pytest.mark.xfail(strict=True, reason=(
    'listed miss maeladdertile:trim_code_steps: the input pairs\' gate capacitance moves the '
    'small codes most, +2.73% of the step from code 0 to 1'))
def test_step_matches_prediction(sweep):
    differences = step_differences(sweep)
    worst = max(range(CODES - 1), key=lambda k: abs(differences[k]))
    assert abs(differences[worst]) <= 100 * STEP_TOLERANCE, (
        f'step from code {worst} to {worst + 1} is {differences[worst]:+.2f}% of the step '
        f'away from the prediction\n{table(sweep)}')
