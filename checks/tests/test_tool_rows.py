import json
import math
import re
import subprocess
import tomllib

import pytest

from checks import bench
from checks.tests.test_bench import BENCHES, CASES, REPO, assert_fails, knob_copy, printed_figures
from checks.tests.test_filter_benches import deck_copy

TOOL = REPO / 'target' / 'release' / 'maeladdertile'
TABLE = REPO / 'cells' / 'bw3_lpf.units.json'
PLAN = REPO / 'build' / 'bw3_lpf' / 'trim.json'
CONFIG = REPO / 'signoff' / 'bw3_lpf.toml'
TOOL_LINE = '* tool f3db: build/bw3_lpf/trim.json'
TRIM_LINE = '* trim: cells/bw3_lpf.units.json'
AC_FIGURES = ['f3db_mhz', 'dc_gain_db', 'f3db_tool_err_pct', 'vg_cm_db', 'vg_cm_hz', 'vg_cm_int']
BITS_FIGURES = ['f3db_bits_tool_err_pct', 'bits_worst_code', 'f3db_err_pct_code1',
                'f3db_err_pct_code2', 'f3db_err_pct_code4', 'f3db_err_pct_code8']

# STAND-IN VALUES (tests/cases/bench/bw3_lpf_trim_rc.spice)
TRIM_R = 10e3
TRIM_C = 10e-12
TRIM_UNIT = 1e-12
VGCM = {'vgcm1': 1e-4, 'vgcm2': 1e-4, 'fall2': 1.0, 'vgcm3': 5e-5, 'rise3': 0.0}

# BENCH VALUES (benches/ac.sp)
GRID_PER_DECADE = 100
GRID_START_HZ = 10.0
WINDOW_HZ = (10e3, 3e6)

ERROR_TOLERANCE_PCT = 0.02
DB_TOLERANCE = 0.01
HZ_TOLERANCE = 1e-3


def rows():
    return {row['name']: row for row in tomllib.loads(CONFIG.read_text())['spec']}


def within(row, value):
    return row.get('min', -math.inf) <= value <= row.get('max', math.inf)


def default_code():
    return json.loads(TABLE.read_text())['default_code']


def trim_rc_hz(code):
    return 1 / (2 * math.pi * TRIM_R * (TRIM_C + code * TRIM_UNIT))


def plan_text(f3db, bits=4, name='bw3_lpf'):
    return json.dumps({'name': name, 'bits': bits,
                       'codes': [{'code': k, 'f3db_hz': f} for k, f in enumerate(f3db)]})


def predictions(errors):
    """The stand-in's f3db of every code, each made to read the given error in percent."""
    return [trim_rc_hz(k) / (1 + errors.get(k, 0.0) / 100) for k in range(16)]


def tool_f3db(code):
    """The tool's f3db of one code from the committed table, by the response module."""
    switch = json.loads(PLAN.read_text())['switch_ohms_typical']
    done = subprocess.run([str(TOOL), 'f3db', str(TABLE), '--code', str(code),
                           '--switch-ohms', str(switch)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    match = re.fullmatch(r'f3db_hz = (\S+)\n', done.stdout)
    assert match, done.stdout
    return float(match.group(1))


def grid():
    count = 6 * GRID_PER_DECADE + 1
    return [GRID_START_HZ * 10 ** (k / GRID_PER_DECADE) for k in range(count)]


def vg_cm(knobs):
    """Worst common mode per volt of output over the window of the bench's grid, as
    (dB, Hz, integrator)."""
    values = dict(VGCM, **knobs)
    worst = (0.0, 0.0, 0)
    for f in grid():
        if not WINDOW_HZ[0] * 0.999 <= f <= WINDOW_HZ[1] * 1.001:
            continue
        ratios = [values['vgcm1'], values['vgcm2'] / abs(1 + 1j * f / values['fall2']),
                  abs(values['vgcm3'] + 2j * math.pi * f * values['rise3'])]
        for k, ratio in enumerate(ratios, 1):
            if ratio > worst[0]:
                worst = (ratio, f, k)
    return 20 * math.log10(worst[0]), worst[1], worst[2]


def limit_level(name, side):
    """Just past (side 'past') or just inside a row's lone max, in the row's unit."""
    return rows()[name]['max'] + (0.1 if side == 'past' else -0.1)


# CASES
F3DB_EDGES = {  # percent at the default code
    'high_past': 1.1, 'high_inside': 0.9, 'low_inside': -0.9, 'low_past': -1.1,
}
BITS_CASES = {  # percent at codes 1, 2, 4 and 8; the largest error and its code
    'code1_over_code8': ({1: 1.1, 2: 0.3, 4: -0.2, 8: -0.9}, 1.1, 1),
    'code8_over_code1': ({1: 0.9, 2: 0.3, 4: -0.2, 8: -1.1}, -1.1, 8),
    'code2_inside': ({1: 0.2, 2: -0.95, 4: 0.1, 8: 0.3}, -0.95, 2),
    'code4_inside': ({1: -0.2, 2: 0.1, 4: 0.95, 8: 0.3}, 0.95, 4),
}
VG_CASES = {
    'int1_over_int3': {'vgcm1': 1e-3, 'vgcm3': 5e-4},
    'int3_over_int1': {'vgcm1': 5e-4, 'vgcm3': 1e-3},
    'int2_at_10k': {'vgcm2': 0.1, 'fall2': 100.0},  # -20 dB at 10 Hz, -60 dB at 10 kHz
    'int3_at_3meg': {'vgcm3': 1e-3, 'rise3': 1e-9},  # -24 dB at 10 MHz, -34.6 dB at 3 MHz
}
FLAT = ['int1_over_int3', 'int3_over_int1']  # the same at every frequency, so no place to check
BAD_PLANS = {  # plan text, or None for no file; the message
    'missing': (None, 'No such file or directory'),
    'garbled': (plan_text(predictions({}))[:120], 'not a trim plan'),
    'code_missing': (json.dumps({'name': 'bw3_lpf', 'bits': 4, 'codes': [
        {'code': k, 'f3db_hz': 1e6} for k in range(16) if k != 5]}), 'out of order'),
    'three_bits': (plan_text(predictions({})[:8], bits=3), 'has 3 bits, the table 4'),
    'other_filter': (plan_text(predictions({}), name='nokit_lpf'), "is for 'nokit_lpf'"),
    'negative': (plan_text([-1e6] + predictions({})[1:]), 'out of order'),
    'boolean': (plan_text([True] + predictions({})[1:]), 'out of order'),
}


def vg_level_knobs(level_db):
    return {'vgcm1': 10 ** (level_db / 20)}


def jobs(root):
    planned = {}
    inputs = root / 'inputs'
    inputs.mkdir()
    trim_rc = CASES / 'bw3_lpf_trim_rc.spice'

    def plan(name, deck, netlist):
        planned[name] = (deck, root / name, dict(SIGNOFF_NETLIST=str(netlist)))

    def with_plan(name, deck, text):
        path = inputs / f'{name}.json'
        if text is not None:
            path.write_text(text)
        return deck_copy(inputs, deck, TOOL_LINE, f'* tool f3db: {path}')

    plan('leapfrog', BENCHES / 'ac.sp', CASES / 'bw3_lpf_leapfrog.spice')
    for case, error in F3DB_EDGES.items():
        text = plan_text(predictions({default_code(): error}))
        plan(f'f3db-{case}', with_plan(f'f3db-{case}', 'ac', text), trim_rc)
    for case, (errors, _, _) in BITS_CASES.items():
        plan(f'bits-{case}', with_plan(f'bits-{case}', 'bits', plan_text(predictions(errors))),
             trim_rc)
    for case, knobs in VG_CASES.items():
        plan(f'vg-{case}', BENCHES / 'ac.sp', knob_copy(inputs, trim_rc, **knobs))
    for side in ('past', 'inside'):
        level = limit_level('vg_cm', side)
        plan(f'vg-limit_{side}', BENCHES / 'ac.sp',
             knob_copy(inputs, trim_rc, **vg_level_knobs(level)))
    for deck in ('ac', 'bits'):
        for case, (text, _) in BAD_PLANS.items():
            plan(f'{deck}-plan_{case}', with_plan(f'{deck}-{case}', deck, text), trim_rc)
        plan(f'{deck}-no_plan_path', deck_copy(inputs, deck, TOOL_LINE, '* tool f3db:'),
             trim_rc)
        plan(f'{deck}-no_trim_line', deck_copy(inputs, deck, TRIM_LINE + '\n', ''), trim_rc)
    return planned


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together):
    assert PLAN.is_file(), f'{PLAN} not found, run make synth'
    return run_together(jobs(tmp_path_factory.mktemp('tool_rows')))


# THE TOOL'S PREDICTION

def test_plan_gives_every_code_and_the_default_code():
    lines = bench.tool_f3db_lines(PLAN, TABLE)
    words = lines[0].split()
    assert words[:3] == ['compose', 'tool_f3db_hz', 'values']
    codes = sorted(json.loads(PLAN.read_text())['codes'], key=lambda code: code['code'])
    assert [float(w) for w in words[3:]] == pytest.approx([c['f3db_hz'] for c in codes],
                                                          rel=1e-9)
    assert lines[1] == f'let default_code = {default_code()}'


@pytest.mark.parametrize('case', list(BAD_PLANS))
def test_bad_plan_raises(tmp_path, case):
    text, message = BAD_PLANS[case]
    path = tmp_path / 'plan.json'
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.tool_f3db_lines(path, TABLE)


def test_plan_without_a_table_raises():
    with pytest.raises(bench.BenchError, match="needs the unit-count table"):
        bench.tool_f3db_lines(PLAN, None)


# f3db_vs_tool

def test_leapfrog_error_matches_the_response_module(runs):
    # the ideal leapfrog of the table, measured against the tool's f3db of the default code
    got = printed_figures(runs['leapfrog'])
    assert sorted(got) == sorted(AC_FIGURES)
    want = 100 * (got['f3db_mhz'] * 1e6 / tool_f3db(default_code()) - 1)
    assert got['f3db_tool_err_pct'] == pytest.approx(want, abs=ERROR_TOLERANCE_PCT)
    assert got['vg_cm_db'] < -200


@pytest.mark.parametrize('case', list(F3DB_EDGES))
def test_f3db_error_at_the_row_limits(runs, case):
    error = F3DB_EDGES[case]
    got = printed_figures(runs[f'f3db-{case}'])
    assert got['f3db_tool_err_pct'] == pytest.approx(error, abs=ERROR_TOLERANCE_PCT)
    for name in ('f3db_vs_tool', 'f3db_vs_tool_mc'):
        assert within(rows()[name], got['f3db_tool_err_pct']) == (abs(error) <= 1.0)


# f3db_bits_vs_tool

@pytest.mark.parametrize('case', list(BITS_CASES))
def test_bits_error_is_the_largest(runs, case):
    errors, worst, code = BITS_CASES[case]
    got = printed_figures(runs[f'bits-{case}'])
    assert sorted(got) == sorted(BITS_FIGURES)
    for k, error in errors.items():
        assert got[f'f3db_err_pct_code{k}'] == pytest.approx(error, abs=ERROR_TOLERANCE_PCT)
    assert got['f3db_bits_tool_err_pct'] == pytest.approx(worst, abs=ERROR_TOLERANCE_PCT)
    assert got['bits_worst_code'] == code
    assert within(rows()['f3db_bits_vs_tool'], got['f3db_bits_tool_err_pct']) == (
        abs(worst) <= 1.0)


# vg_cm

@pytest.mark.parametrize('case', list(VG_CASES))
def test_vg_cm_takes_the_worst_integrator_in_the_window(runs, case):
    want_db, want_hz, want_int = vg_cm(VG_CASES[case])
    got = printed_figures(runs[f'vg-{case}'])
    assert got['vg_cm_db'] == pytest.approx(want_db, abs=DB_TOLERANCE)
    assert got['vg_cm_int'] == want_int
    if case not in FLAT:
        assert got['vg_cm_hz'] == pytest.approx(want_hz, rel=HZ_TOLERANCE)


@pytest.mark.parametrize('side', ['past', 'inside'])
def test_vg_cm_at_the_row_limit(runs, side):
    level = limit_level('vg_cm', side)
    got = printed_figures(runs[f'vg-limit_{side}'])
    assert got['vg_cm_db'] == pytest.approx(level, abs=DB_TOLERANCE)
    for name in ('vg_cm', 'vg_cm_mc'):
        assert within(rows()[name], got['vg_cm_db']) == (side == 'inside')


def test_vg_cm_is_printed_as_it_is():
    # a lone max met by a negative figure needs as_printed in signoff
    benches = tomllib.loads(CONFIG.read_text())['bench']
    ac = next(entry for entry in benches if entry['name'] == 'ac')
    assert 'vg_cm_db' in ac.get('as_printed', [])


# NO PLAN

@pytest.mark.parametrize('deck', ['ac', 'bits'])
@pytest.mark.parametrize('case', list(BAD_PLANS) + ['no_plan_path', 'no_trim_line'])
def test_bad_plan_fails_the_bench(runs, deck, case):
    if case in BAD_PLANS:
        message = BAD_PLANS[case][1]
        run = f'{deck}-plan_{case}'
    elif case == 'no_plan_path':
        message, run = "'* tool f3db:' line names no trim plan", f'{deck}-no_plan_path'
    else:
        message, run = 'needs the unit-count table', f'{deck}-no_trim_line'
    assert_fails(runs[run], message)
