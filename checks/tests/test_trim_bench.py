import json
import math
import tomllib

import pytest

from checks import bench, twins
from checks.tests.test_bench import BENCHES, CASES, REPO, assert_fails, knob_copy, printed_figures

DECK = BENCHES / 'trim.sp'
TABLE = REPO / 'cells' / 'bw3_lpf.units.json'
PLAN = REPO / 'build' / 'bw3_lpf' / 'trim.json'
LIMITS = REPO / 'signoff' / 'bw3_lpf.limits.toml'
TRIM_LINE = '* trim: cells/bw3_lpf.units.json'
CODE_MAP_LINE = '* code map: build/bw3_lpf/trim.json'
FIGURES = ['atten_3meg_db', 'f3db_trim_err_pct', 'trim_code', 'rc_ratio']

# STAND-IN VALUES (tests/cases/bench/bw3_lpf_trim_rc.spice and trim_butterworth.spice)
TRIM_R = 10e3
TRIM_C = 10e-12
TRIM_UNIT = 1e-12
GM = 10e-6
STEP = 0.05

# BENCH VALUES (benches/trim.sp)
TARGET_HZ = 1e6
STOP_HZ = 3e6
ATTEN_MIN = 25.0
F3DB_LIMIT_PCT = 5.0

F3DB_TOLERANCE = 0.005  # of f3db
ATTEN_TOLERANCE = 0.05  # dB
RC_TOLERANCE = 0.01


def signoff_corner(name):
    return next(c for c in tomllib.loads(LIMITS.read_text())['corner'] if c['name'] == name)


def table():
    return json.loads(TABLE.read_text())


def plan_thresholds():
    assert PLAN.is_file(), f'{PLAN} not found, run make synth'
    codes = sorted(json.loads(PLAN.read_text())['codes'], key=lambda code: code['code'])
    return [code['rc_low'] for code in codes[:-1]]


def select(thresholds, rc):
    """TrimPlan::select of src/trim.rs"""
    return sum(1 for threshold in thresholds if threshold >= rc)


# KIT HEADER

def corner_header(folder, corner):
    """The kit files of a signoff corner in the order the signoff headers include them."""
    combined = twins.default_models_dir().parent
    process, res, cap = corner['process'], corner.get('res', 'nom'), corner.get('cap', 'nom')
    rescap = f'res_{res}__cap_{cap}'.replace('nom', 'typical')
    names = [f'parameters_fet_{process}', f'parameters_res_{res}', f'parameters_cap_{cap}',
             'models_global', 'models_fet', 'models_bjt', 'models_diodes', 'models_resistors',
             'models_capacitors']
    files = [combined / 'continuous' / f'{name}.spice' for name in names]
    files += [combined / 'corners' / f'{process}.spice',
              combined / 'corners' / process / 'specialized_cells.spice',
              combined / 'rescap' / f'{rescap}.spice',
              combined / 'rescap' / f'{rescap}__lin.spice']
    lines = [f'.param {name}={value}' for name, value in twins.CORNER_SWITCHES.items()]
    lines += [f'.include {path}' for path in files]
    lines += [f'.temp {corner["temp"]}', f'.param vdd={corner["vdd"]}']
    header = folder / f'header_{corner["name"]}.spice'
    header.write_text('\n'.join(lines) + '\n')
    return header


# HAND CALCULATION

def kit_scope(name):
    params = {}
    for line in (twins.default_models_dir() / name).read_text().splitlines():
        if line.lower().startswith('.param'):
            params.update(twins.split_assignments(line[len('.param'):])[1])
    return twins.Scope(twins.CORNER_SWITCHES, params)


def unit_ohms(corner):
    # The twins scale the heads by the body's temperature factor too, so the bench reads
    # the unit about 0.5% off this whole unit at 85 C and at -40 C.
    unit = table()['res_unit']
    values = twins.unit_values(unit['w_um'], unit['l_um'], corner.get('res', 'nom'),
                               corner['temp'])
    return values.total_at_temp


def unit_farads(corner):
    unit = table()['cap_unit']
    scope = kit_scope(f'parameters_cap_{corner.get("cap", "nom")}.spice')
    area = scope.value('sw_cap_mim_ca')  # per square micron
    growth = scope.value('sw_cap_mim_dw') * 1e6  # microns added to width and length
    return area * (unit['w_um'] + growth) * (unit['l_um'] + growth)


def unit_rc(corner):
    nominal = table()['res_unit']['ohms'] * table()['cap_unit']['farads']
    return unit_ohms(corner) * unit_farads(corner) / nominal


def trim_rc_hz(code):
    return 1 / (2 * math.pi * TRIM_R * (TRIM_C + code * TRIM_UNIT))


def trim_rc_atten_db(code):
    return 10 * math.log10(1 + (STOP_HZ / trim_rc_hz(code)) ** 2)


def butterworth_atten_db(cut_hz):
    return 10 * math.log10(1 + (STOP_HZ / cut_hz) ** 6)


def butterworth_cut_for_atten(atten_db):
    return STOP_HZ / (10 ** (atten_db / 10) - 1) ** (1 / 6)


def butterworth_cint(cut_hz, code):
    return GM / (2 * math.pi * cut_hz * (1 + code * STEP))


# STAND-INS AND DECK COPIES

def stand_in(folder, name, **values):
    return knob_copy(folder, CASES / f'{name}.spice', **values)


def deck_copy(folder, old, new):
    text = DECK.read_text()
    assert text.count(old) == 1
    path = folder / f'trim_{len(list(folder.glob("*.sp")))}.sp'
    path.write_text(text.replace(old, new))
    return path


def plan_text(thresholds, bits=4):
    codes = [{'code': k, 'rc_low': rc} for k, rc in enumerate(list(thresholds) + [None])]
    return json.dumps({'bits': bits, 'codes': codes})


def swapped(thresholds):
    return thresholds[:6] + [thresholds[7], thresholds[6]] + thresholds[8:]


def tied(thresholds):
    """Two equal thresholds, which would leave the code between them unreachable."""
    return thresholds[:7] + [thresholds[6]] + thresholds[8:]


def edge_thresholds(position, level):
    """The tool's thresholds scaled to put the one at position at level."""
    thresholds = plan_thresholds()
    return [rc * level / thresholds[position] for rc in thresholds]


SIGNOFF_CORNERS = ['slow_hot', 'fast_cold']
EDGES = {'first': 0, 'last': 14}
SIDES = {'above': 1.001, 'below': 0.999}
LIMIT_CASES = {  # figure and its value at the tt code
    'atten_under': ('atten_3meg_db', 24.9),
    'atten_over': ('atten_3meg_db', 25.1),
    'f3db_high_past': ('f3db_trim_err_pct', 5.1),
    'f3db_high_inside': ('f3db_trim_err_pct', 4.9),
    'f3db_low_inside': ('f3db_trim_err_pct', -4.9),
    'f3db_low_past': ('f3db_trim_err_pct', -5.1),
}
BAD_PLANS = {  # plan text made from the tool's thresholds, or None for no file
    'missing': (None, 'No such file or directory'),
    'garbled': (lambda thresholds: plan_text(thresholds)[:100], 'not a trim plan'),
    'out_of_order': (lambda thresholds: plan_text(swapped(thresholds)), 'thresholds out of order'),
    'three_bits': (lambda thresholds: plan_text(thresholds[:7], bits=3), 'has 3 bits, the table 4'),
    'tied': (lambda thresholds: plan_text(tied(thresholds)), 'thresholds out of order'),
}


def tt_code():
    return select(plan_thresholds(), 1.0)


def limit_cut_hz(figure, value):
    if figure == 'atten_3meg_db':
        return butterworth_cut_for_atten(value)
    return TARGET_HZ * (1 + value / 100)


def jobs(root):
    planned = {}
    inputs = root / 'inputs'
    inputs.mkdir()
    trim_rc = CASES / 'bw3_lpf_trim_rc.spice'
    variables = {}
    for name in ['tt'] + SIGNOFF_CORNERS:
        values = signoff_corner(name)
        variables[name] = dict(SIGNOFF_HEADER=str(corner_header(inputs, values)),
                               SIGNOFF_TEMP=str(values['temp']),
                               SIGNOFF_RES=values.get('res', 'typ'))

    def plan(name, deck, netlist, at='tt'):
        planned[name] = (deck, root / name, dict(variables[at], SIGNOFF_NETLIST=str(netlist)))

    for name in SIGNOFF_CORNERS:
        plan(name, DECK, trim_rc, name)
    for edge, position in EDGES.items():
        for side, level in SIDES.items():
            path = inputs / f'{edge}_{side}.json'
            path.write_text(plan_text(edge_thresholds(position, level)))
            plan(f'{edge}-{side}', deck_copy(inputs, CODE_MAP_LINE, f'* code map: {path}'),
                 trim_rc)
    for case, (figure, value) in LIMIT_CASES.items():
        cint = butterworth_cint(limit_cut_hz(figure, value), tt_code())
        plan(case, DECK, stand_in(inputs, 'trim_butterworth', cint=cint))

    for case, (text_of, _) in BAD_PLANS.items():
        path = inputs / f'{case}.json'
        if text_of is not None:
            path.write_text(text_of(plan_thresholds()))
        plan(f'plan-{case}', deck_copy(inputs, CODE_MAP_LINE, f'* code map: {path}'), trim_rc)
    plan('plan-no_path', deck_copy(inputs, CODE_MAP_LINE, '* code map:'), trim_rc)
    plan('plan-no_trim_line', deck_copy(inputs, TRIM_LINE + '\n', ''), trim_rc)
    return planned


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together):
    return run_together(jobs(tmp_path_factory.mktemp('trim')))


# SELECTED CODE AT THE SIGNOFF CORNERS

def test_deck_draws_the_table_units():
    unit = table()['res_unit']
    drawn = [(instance.name, instance.w, instance.l)
             for instance in twins.find_instances(DECK.read_text())]
    assert drawn == [('XRU', unit['w_um'], unit['l_um'])]
    cap = table()['cap_unit']
    assert f"XCU cu 0 {cap['device']} w={cap['w_um']:g} l={cap['l_um']:g}" in DECK.read_text()


def test_capacitor_formula_gives_the_table_unit_at_tt():
    nominal = table()['cap_unit']['farads']
    assert unit_farads(signoff_corner('tt')) == pytest.approx(nominal, rel=1e-9)


@pytest.mark.parametrize('name', SIGNOFF_CORNERS)
def test_corner_lies_clear_of_the_thresholds(name):
    rc = unit_rc(signoff_corner(name))
    assert abs(rc - 1) > 0.1
    nearest = min(plan_thresholds(), key=lambda threshold: abs(threshold / rc - 1))
    assert abs(nearest / rc - 1) > RC_TOLERANCE, f'{name}: rc {rc:.4f} next to {nearest:.4f}'


@pytest.mark.parametrize('name', SIGNOFF_CORNERS)
def test_corner_code_matches_hand_calculation(runs, name):
    got = printed_figures(runs[name])
    rc = unit_rc(signoff_corner(name))
    assert got['rc_ratio'] == pytest.approx(rc, rel=RC_TOLERANCE)
    assert got['trim_code'] == select(plan_thresholds(), rc)


# FIGURES AGAINST THE CLOSED FORM

TRIM_RC_RUNS = SIGNOFF_CORNERS + [f'{edge}-{side}' for edge in EDGES for side in SIDES]


@pytest.mark.parametrize('name', TRIM_RC_RUNS)
def test_trim_rc_figures_at_the_selected_code(runs, name):
    got = printed_figures(runs[name])
    assert sorted(got) == sorted(FIGURES)
    code = int(got['trim_code'])
    assert got['trim_code'] == code
    cut = TARGET_HZ * (1 + got['f3db_trim_err_pct'] / 100)
    assert cut == pytest.approx(trim_rc_hz(code), rel=F3DB_TOLERANCE)
    assert got['atten_3meg_db'] == pytest.approx(trim_rc_atten_db(code), abs=ATTEN_TOLERANCE)


# JUST PAST EACH LIMIT

@pytest.mark.parametrize('case', list(LIMIT_CASES))
def test_butterworth_figures_at_the_limits(runs, case):
    figure, value = LIMIT_CASES[case]
    got = printed_figures(runs[case])
    assert got['trim_code'] == tt_code()
    cut = limit_cut_hz(figure, value)
    assert TARGET_HZ * (1 + got['f3db_trim_err_pct'] / 100) == pytest.approx(
        cut, rel=F3DB_TOLERANCE)
    assert got['atten_3meg_db'] == pytest.approx(butterworth_atten_db(cut), abs=ATTEN_TOLERANCE)
    if figure == 'atten_3meg_db':
        assert (got[figure] >= ATTEN_MIN) == (value >= ATTEN_MIN)
    else:
        assert (abs(got[figure]) <= F3DB_LIMIT_PCT) == (abs(value) <= F3DB_LIMIT_PCT)
        assert math.copysign(1, got[figure]) == math.copysign(1, value)


# THE MAP ITSELF

def test_units_give_nominal_rc_at_tt(runs):
    for edge in EDGES:
        for side in SIDES:
            assert printed_figures(runs[f'{edge}-{side}'])['rc_ratio'] == pytest.approx(
                1.0, abs=1e-4)


@pytest.mark.parametrize('edge', list(EDGES))
def test_code_moves_by_one_across_a_threshold(runs, edge):
    above = printed_figures(runs[f'{edge}-above'])['trim_code']
    below = printed_figures(runs[f'{edge}-below'])['trim_code']
    expected = [select(edge_thresholds(EDGES[edge], SIDES[side]), 1.0) for side in SIDES]
    assert [above, below] == expected == {'first': [1, 0], 'last': [15, 14]}[edge]


def test_code_map_lines_from_a_small_plan(tmp_path):
    plan = tmp_path / 'plan.json'
    codes = [{'code': 2, 'rc_low': 0.8}, {'code': 0, 'rc_low': 1.2}, {'code': 3, 'rc_low': None},
             {'code': 1, 'rc_low': 1.0}]
    plan.write_text(json.dumps({'bits': 2, 'codes': codes}))
    units = tmp_path / 'units.json'
    units.write_text(json.dumps({'res_unit': {'ohms': 2000.0}, 'cap_unit': {'farads': 2e-13},
                                 'trim_bits': 2, 'default_code': 1}))
    assert bench.code_map_lines(str(plan), str(units)) == [
        'compose code_thresholds values 1.2 1 0.8', 'let unit_rc_nominal = 4e-10']


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize('case', list(BAD_PLANS))
def test_bad_plan_fails(runs, case):
    done = runs[f'plan-{case}']
    assert_fails(done, BAD_PLANS[case][1])
    assert 'trim plan' in done.stderr
    assert f'{case}.json' in done.stderr


def test_empty_code_map_line_fails(runs):
    assert_fails(runs['plan-no_path'], "'* code map:' line names no trim plan")


def test_code_map_without_trim_line_fails(runs):
    assert_fails(runs['plan-no_trim_line'],
                 "'* code map:' needs the unit-count table of a '* trim:' line")
