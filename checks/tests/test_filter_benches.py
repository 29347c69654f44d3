import json
import math
import re
import tomllib

import numpy as np
import pytest

from checks import bench, twins
from checks.tests.test_bench import (BENCHES, CASES, HEADER, REPO, VDD, assert_fails, knob_copy,
                                     printed_figures)
from checks.tests.test_bias_benches import BIAS_NETS, OTA_PROBES, filtered_supply

TABLE = REPO / 'cells' / 'bw3_lpf.units.json'
CELLS = ['miller_ota', 'gm_bias', 'trim_switch', 'bw3_lpf']
DECKS = ['ac', 'dc', 'startup', 'codes']
AC_OTHERS = ['f3db_tool_err_pct', 'vg_cm_db', 'vg_cm_hz', 'vg_cm_int']  # test_tool_rows.py

# STAND-IN VALUES (tests/cases/bench/bw3_lpf_*.spice)
RUNIT = 1794.58
CUNIT = 206.045e-15
LEAPFROG_R = {'r4': 21.5, 'r5': 27.5, 'r6': 37.5, 'r7': 20.5, 'r8': 31.5, 'r9': 23.5, 'r10': 27.5}
LEAPFROG_C = {'c4': 17, 'c5': 34, 'c6': 17}
TRIM_R = 10e3
TRIM_C = 10e-12
TRIM_UNIT = 1e-12
KICK = 0.05
TAU_KICK = 8e-6
SETTLING_NETS = ['vcm', 'c1', 'c2', 'c3', 'fixed', 'sum', 'ramp', 'kicked', 'dm', 'buffered',
                 'op1', 'on1', 'op2', 'on2', 'xmon.level']

# BENCH VALUES (benches/ac.sp and startup.sp)
REFERENCE_HZ = 10.0
CUT_DB = -3.0103
WINDOW = 50e-6

UNITS = {  # kind, tolerance and the floor under which a figure counts as zero
    'mhz': ('rel', 0.005, 0), 'db': ('abs', 0.002, 0), 'ma': ('rel', 0.01, 0),
    'mv': ('rel', 0.01, 0.01),
}


def assert_figures(done, expected, label, others=()):
    """Figures against their expected values; others are printed too, and tested elsewhere."""
    got = printed_figures(done)
    assert sorted(got) == sorted(list(expected) + list(others)), label
    for name, want in expected.items():
        unit = next(part for part in reversed(name.split('_')) if part in UNITS)
        kind, tolerance, floor = UNITS[unit]
        limit = max(tolerance * abs(want) if kind == 'rel' else tolerance, floor)
        assert abs(got[name] - want) <= limit, f'{label}, {name}: {got[name]} against {want}'


# HAND CALCULATION

def leapfrog(f, cscale=1.0, r4scale=1.0, r6scale=1.0):
    """Differential gain of the ideal leapfrog, one row per integrator's virtual ground."""
    s = 2j * math.pi * f
    r = {name: units * RUNIT for name, units in LEAPFROG_R.items()}
    c = {name: units * CUNIT * cscale for name, units in LEAPFROG_C.items()}
    r['r4'] *= r4scale
    r['r6'] *= r6scale
    matrix = np.array([
        [s * c['c4'] + 1 / r['r5'], 1 / r['r6'], 0],
        [-1 / r['r7'], s * c['c5'], -1 / r['r8']],  # crossed inputs
        [0, 1 / r['r9'], s * c['c6'] + 1 / r['r10']],
    ])
    return np.linalg.solve(matrix, np.array([-1 / r['r4'], 0, 0]))[2]


def falling_crossing(level_db, low=1e3, high=1e8):
    """First frequency where level_db(f) falls through 0."""
    grid = np.logspace(math.log10(low), math.log10(high), 4001)
    above = np.array([level_db(f) > 0 for f in grid])
    i = int(np.argmin(above))
    assert above[0] and not above[i]
    low, high = grid[i - 1], grid[i]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level_db(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def db(value):
    return 20 * math.log10(abs(value))


def leapfrog_figures(**scales):
    reference = db(leapfrog(REFERENCE_HZ, **scales))
    cut = falling_crossing(lambda f: db(leapfrog(f, **scales)) - reference - CUT_DB)
    return {'f3db_mhz': cut / 1e6, 'dc_gain_db': reference}


def edge_scales(f3db_mhz, gain_db):
    nominal = leapfrog_figures()
    return {'cscale': nominal['f3db_mhz'] / f3db_mhz,
            'r4scale': 10 ** ((nominal['dc_gain_db'] - gain_db) / 20)}


def trim_rc_mhz(code):
    return 1 / (2 * math.pi * TRIM_R * (TRIM_C + code * TRIM_UNIT)) / 1e6


def shortfall(tau):
    """How far a first-order follower of the supply ramp is below VDD when the window opens."""
    return VDD - filtered_supply(WINDOW, tau)


def startup_figures(values):
    errors = [0.5 * shortfall(values[f'tau{i}']) for i in (1, 2, 3)]
    return {'startup_cm_err_mv': max(errors) * 1e3,
            'startup_diff_mv': KICK * shortfall(TAU_KICK) * 1e3}


def default_code():
    return json.loads(TABLE.read_text())['default_code']


# STAND-INS AND RUNS

LEAPFROG = {
    'nominal': {},
    'r6_doubled': {'r6scale': 2.0},  # DR9
    'fast': edge_scales(1.31, 0.51),
    'slow': edge_scales(0.69, -0.51),
}
SUPPLY = {
    'positive': {'load': 2.4e3, 'offset': 4.2e-3},
    'negative': {'load': 1.5e3, 'offset': -2.7e-3},
}
STARTUP = {  # the fixed offset takes both signs, so the DC value is taken off with either
    'settled': {'tau1': 2e-6, 'tau2': 2e-6, 'tau3': 2e-6, 'offset': 20e-3},
    'int1_worst': {'tau1': 15e-6, 'tau2': 11e-6, 'tau3': 8e-6, 'offset': -20e-3},
    'int2_worst': {'tau1': 8e-6, 'tau2': 15e-6, 'tau3': 11e-6, 'offset': 35e-3},
    'int3_worst': {'tau1': 11e-6, 'tau2': 8e-6, 'tau3': 15e-6, 'offset': -35e-3},
}
BAD_TABLES = {  # table text, or None for no file
    'missing': (None, 'No such file or directory'),
    'garbled': ('{"default_code": 7, "trim_bits": 4', 'not a unit-count table'),
    'no_default_code': ('{"trim_bits": 4}', 'not a unit-count table'),
    'too_large': ('{"default_code": 16, "trim_bits": 4}', 'does not fit'),
    'negative': ('{"default_code": -1, "trim_bits": 4}', 'does not fit'),
}
BAD_RAIL_SPECS = {
    'unknown_cell': ('xdut nosuch vdd', 'no subcircuit nosuch'),
    'two_words': ('xdut bw3_lpf', 'needs an instance, a cell and a supply net'),
}
RAIL_LEVELS = {'above': 2.5, 'below': -0.5}  # volts on the monitor, VDD at 1.8 V
LAST_SWITCH = 'XS3N3_8 s3n3 gn3 TRIM3 VDD VSS trim_switch'
KIT_STUBS = """
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1 m=1 mult=1
R1 r0 r1 1k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 m=1
R1 c0 c1 1g
.ends
""" + ''.join(f"""
.subckt sky130_fd_pr__{fet} d g s b w=1 l=1 m=1
R1 d s 100k
R2 g s 1g
.ends
""" for fet in ('nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'))
HIERARCHY_DECK = """bw3_lpf hierarchy on resistive kit stand-ins
* figures: fig
XDUT vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 bw3_lpf
VDD vdd 0 {vdd}
VINP inp 0 {vdd/2}
VINN inn 0 {vdd/2}
VT0 trim0 0 {vdd}
VT1 trim1 0 0
VT2 trim2 0 {vdd}
VT3 trim3 0 0
.control
op
display
* rail check: xdut bw3_lpf vdd
echo "fig = 1"
.endc
.end
"""


def stand_in(folder, name, **values):
    return knob_copy(folder, CASES / f'bw3_lpf_{name}.spice', **values)


def deck_copy(folder, deck, old, new):
    text = (BENCHES / f'{deck}.sp').read_text()
    assert text.count(old) == 1
    path = folder / f'{deck}_{len(list(folder.glob("*.sp")))}.sp'
    path.write_text(text.replace(old, new))
    return path


def cells_text():
    return ''.join((REPO / 'cells' / f'{cell}.spice').read_text() for cell in CELLS)


def jobs(root):
    planned = {}
    inputs = root / 'inputs'
    inputs.mkdir()

    def plan(name, deck, netlist, header=HEADER):
        variables = dict(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
        planned[name] = (deck, root / name, variables)

    for case, values in LEAPFROG.items():
        plan(f'ac-{case}', BENCHES / 'ac.sp', stand_in(inputs, 'leapfrog', **values))
    for case, values in SUPPLY.items():
        plan(f'dc-{case}', BENCHES / 'dc.sp', stand_in(inputs, 'supply', **values))
    for case, values in STARTUP.items():
        plan(f'startup-{case}', BENCHES / 'startup.sp', stand_in(inputs, 'settling', **values))
    plan('startup-offset_per_volt', BENCHES / 'startup.sp',
         stand_in(inputs, 'settling', offset=0, offset_per_volt=20e-3 / VDD))
    trim_rc = CASES / 'bw3_lpf_trim_rc.spice'
    plan('codes-trim_rc', BENCHES / 'codes.sp', trim_rc)
    for deck in DECKS:
        plan(f'{deck}-no_netlist', BENCHES / f'{deck}.sp', inputs / 'none.spice')
        plan(f'{deck}-no_solution', BENCHES / f'{deck}.sp', CASES / 'bw3_lpf_no_solution.spice')

    # trim tables
    trim_line = '* trim: cells/bw3_lpf.units.json'
    plan('trim-default', BENCHES / 'ac.sp', trim_rc)
    for code in (1, 8):
        table = inputs / f'code{code}.json'
        # the name lets the deck's tool f3db line take the plan of bw3_lpf
        table.write_text(json.dumps({'name': 'bw3_lpf', 'default_code': code, 'trim_bits': 4}))
        plan(f'trim-code{code}', deck_copy(inputs, 'ac', trim_line, f'* trim: {table}'), trim_rc)
    for case, (text, _) in BAD_TABLES.items():
        table = inputs / f'{case}.json'
        if text is not None:
            table.write_text(text)
        plan(f'trim-{case}', deck_copy(inputs, 'ac', trim_line, f'* trim: {table}'), trim_rc)
    plan('trim-no_path', deck_copy(inputs, 'ac', trim_line, '* trim:'), trim_rc)

    # rail checks
    rail_line = '* rail check: xdut bw3_lpf vdd'
    settled = stand_in(inputs, 'settling', **STARTUP['settled'])
    for side, level in RAIL_LEVELS.items():
        plan(f'rail-{side}', BENCHES / 'startup.sp',
             stand_in(inputs, 'settling', monitor_level=level))
    for case, (spec, _) in BAD_RAIL_SPECS.items():
        plan(f'rail-{case}', deck_copy(inputs, 'startup', rail_line, f'* rail check: {spec}'),
             settled)
    unended = inputs / 'unended.spice'
    text = settled.read_text()
    unended.write_text(text[:text.rindex('.ends')])
    plan('rail-no_ends', BENCHES / 'startup.sp', unended)

    # the real hierarchy
    header = inputs / 'kit_stubs.spice'
    header.write_text(HEADER.read_text() + KIT_STUBS)
    deck = inputs / 'hierarchy.sp'
    deck.write_text(HIERARCHY_DECK)
    real = inputs / 'cells.spice'
    real.write_text(cells_text())
    plan('rail-real', deck, real, header)
    switch = (REPO / 'cells' / 'trim_switch.spice').read_text()
    hot_switch = switch.replace('.subckt trim_switch ', '.subckt trim_switch_hot ')
    hot_switch = hot_switch.replace('.ends', 'BHOT enb VSS v=2.5\n.ends')
    hot = inputs / 'cells_hot.spice'
    assert real.read_text().count(LAST_SWITCH + '\n') == 1
    hot.write_text(real.read_text().replace(LAST_SWITCH + '\n', LAST_SWITCH + '_hot\n')
                   + hot_switch)
    plan('rail-real_hot', deck, hot, header)
    return planned


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together):
    planned = jobs(tmp_path_factory.mktemp('filter'))
    done = run_together(planned)
    return {name: (done[name], folder) for name, (_, folder, _) in planned.items()}


def run_log(runs, name):
    return (runs[name][1] / 'ngspice.out').read_text()


# TRIM PARAMETERS

@pytest.mark.parametrize('code, bits', [(1, '1 0 0 0'), (8, '0 0 0 1'), (7, '1 1 1 0')])
def test_trim_parameters_follow_the_code(tmp_path, code, bits):
    table = tmp_path / 'table.json'
    table.write_text(json.dumps({'default_code': code, 'trim_bits': 4}))
    names = ' '.join(f'trim_b{b}={value}' for b, value in enumerate(bits.split()))
    assert bench.trim_params(table) == f'.param trim_code={code} {names}'


@pytest.mark.parametrize('run', ['trim-default', 'trim-code1', 'trim-code8'])
def test_trim_code_reaches_the_stand_in(runs, run):
    code = {'trim-default': default_code(), 'trim-code1': 1, 'trim-code8': 8}[run]
    got = printed_figures(runs[run][0])['f3db_mhz']
    assert got == pytest.approx(trim_rc_mhz(code), rel=UNITS['mhz'][1])


@pytest.mark.parametrize('case', list(BAD_TABLES) + ['no_path'])
def test_bad_trim_table_fails(runs, case):
    message = BAD_TABLES[case][1] if case in BAD_TABLES else "'* trim:' line names no table"
    done = runs[f'trim-{case}'][0]
    assert_fails(done, message)
    if case != 'no_path':
        assert 'trim table' in done.stderr


def test_boolean_trim_code_fails(tmp_path):
    table = tmp_path / 'table.json'
    table.write_text('{"default_code": true, "trim_bits": 4}')
    with pytest.raises(bench.BenchError, match='trim table'):
        bench.trim_params(table)


# RAIL CHECK: NETS OF A SMALL HIERARCHY

NESTED = """
.subckt leaf A B VSS
R1 A mid 1k
XR2 mid B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=5
C1 mid VSS 1p
.ends
.subckt middle IN OUT VDD VSS
XL1 IN n1 VSS leaf
XL2 n1 OUT VSS leaf
XM1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
E1 buf 0 n1 0 1
.ends
.subckt top IN OUT VDD VSS
XMID IN core VDD VSS middle
XR1 core OUT VSS sky130_fd_pr__res_xhigh_po w=5.73 l=5
.ends
"""
NESTED_NETS = ['xd.core', 'xd.twin_xr1_r0', 'xd.xmid.n1', 'xd.xmid.buf',
               'xd.xmid.xl1.mid', 'xd.xmid.xl1.twin_xr2_r0',
               'xd.xmid.xl2.mid', 'xd.xmid.xl2.twin_xr2_r0']


def test_small_hierarchy_gives_its_inner_nets():
    twinned = twins.add_twins(NESTED, 27.0)
    cells = bench.subcircuits(twinned)
    assert sorted(cells) == ['leaf', 'middle', 'top']
    assert cells['leaf'][0] == ['a', 'b', 'vss']
    elements = {name: cell for name, _, cell in cells['leaf'][1]}
    assert {'vtwin_xr2', 'ftwin_xr2', 'rtwin_xr2', 'gtwin_xr2'} <= set(elements)
    assert elements['xr2'] == 'sky130_fd_pr__res_xhigh_po'
    assert bench.inner_nets(twinned, 'XD', 'TOP') == NESTED_NETS


@pytest.mark.parametrize('line', [
    'XL1 IN n1 VSS leaf ; first stage',
    'XL1 IN n1\n+ VSS leaf',
    'XL1 IN n1 VSS leaf $ first stage',
    'XL1 IN n1 VSS leaf params: g=1',
], ids=['semicolon', 'continuation', 'dollar', 'params'])
def test_instance_line_forms(line):
    netlist = NESTED.replace('XL1 IN n1 VSS leaf', line)
    assert bench.inner_nets(netlist, 'xd', 'top') == [
        net for net in NESTED_NETS if 'twin' not in net]


def test_net_on_mosfets_alone_is_checked():
    netlist = NESTED.replace('E1 buf 0 n1 0 1', 'M1 drain n1 0 0 nch\nM2 drain drain VDD VDD pch')
    assert 'xd.xmid.drain' in bench.inner_nets(netlist, 'xd', 'top')


@pytest.mark.parametrize('netlist, spec, message', [
    (NESTED, 'xd nosuch vdd', 'no subcircuit nosuch'),
    (NESTED, 'xd top', 'needs an instance, a cell and a supply net'),
    (NESTED[:NESTED.rindex('.ends')], 'xd top vdd', 'top has no .ends'),
], ids=['unknown_cell', 'two_words', 'no_ends'])
def test_bad_rail_spec_raises(netlist, spec, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.rail_lines(netlist, spec)


@pytest.mark.parametrize('case', list(BAD_RAIL_SPECS) + ['no_ends'])
def test_bad_rail_spec_fails_the_bench(runs, case):
    message = BAD_RAIL_SPECS[case][1] if case in BAD_RAIL_SPECS else 'has no .ends'
    assert_fails(runs[f'rail-{case}'][0], message)


# RAIL CHECK: THE REAL FILTER

def table_nets():
    """Inner nets of xdut as the unit-count table and the cells' own nets give them."""
    table = json.loads(TABLE.read_text())
    bits = range(table['trim_bits'])
    ota = [net for probe, net in OTA_PROBES if probe.startswith('xdut.')]
    ota += [f'twin_{r}_r0' for r in ('xrsa', 'xrsb')]
    bias = BIAS_NETS + [f'twin_xrb{k}_r0' for k in range(1, 6)]
    bias += [f'twin_xrv{k}_r0' for k in range(1, 21)]
    nets = ['ib1', 'ib2', 'ib3', 'icomp', 'vcm'] + [f'xbias.{net}' for net in bias]
    last = len(table['integrators'])
    for i, integrator in enumerate(table['integrators'], 1):
        nets += [f'gp{i}', f'gn{i}'] + ([f'op{i}', f'on{i}'] if i < last else [])
        nets += [f'xa{i}.{net}' for net in ota]
        for side in 'pn':
            nets += [f's{i}{side}{b}' for b in bits]
            for b in bits:
                units = integrator['cap_groups'][b]
                nets += [f'xs{i}{side}{b}_{k}.enb' for k in range(1, units + 1)]
            for r in integrator['inputs']:
                string = f"{r['name'].lower()}{side}"
                nets += [f'xr{i}.{string}_{k}' for k in range(1, r['series'] + r['halves'])]
                units = [str(k) for k in range(1, r['series'] + 1)]
                units += [f"{r['series'] + 1}{half}" for half in 'ab'[:2 * r['halves']]]
                nets += [f'xr{i}.twin_x{string}_{unit}_r0' for unit in units]
    return {f'xdut.{net}' for net in nets}


def test_real_filter_nets_match_the_table():
    for integrator in json.loads(TABLE.read_text())['integrators']:
        assert all(r['halves'] in (0, 1) for r in integrator['inputs'])
    nets = bench.inner_nets(twins.add_twins(cells_text(), 27.0), 'xdut', 'bw3_lpf')
    assert len(nets) == len(set(nets))
    assert set(nets) == table_nets()


def test_real_filter_nets_are_ngspice_nodes(runs):
    # the kit devices are resistors here, so ngspice holds no node that the check may skip
    done, folder = runs['rail-real']
    assert printed_figures(done) == {'fig': 1.0}
    log = run_log(runs, 'rail-real')
    nodes = set(re.findall(r'^\s+(xdut\.[^\s:]+)\s*: voltage', log, re.M))
    nets = bench.inner_nets((folder / 'cells_twins.spice').read_text(), 'xdut', 'bw3_lpf')
    assert nodes == set(nets)
    assert f'rail check: {len(nets)} nets of xdut' in log
    assert len(nets) > 800


def test_last_net_of_the_real_filter_is_checked(runs):
    folder = runs['rail-real_hot'][1]
    nets = bench.inner_nets((folder / 'cells_twins.spice').read_text(), 'xdut', 'bw3_lpf')
    assert nets[-1] == 'xdut.xs3n3_8.enb'
    assert_fails(runs['rail-real_hot'][0], 'v(xdut.xs3n3_8.enb) leaves the rails')
    assert run_log(runs, 'rail-real_hot').count('leaves the rails') == 1


@pytest.mark.parametrize('side', list(RAIL_LEVELS))
def test_net_outside_the_rails_fails(runs, side):
    assert_fails(runs[f'rail-{side}'][0], 'error: v(xdut.xmon.level) leaves the rails')


def test_nets_within_the_rails_pass(runs):
    done, folder = runs['startup-settled']
    printed_figures(done)
    nets = bench.inner_nets((folder / 'cells_twins.spice').read_text(), 'xdut', 'bw3_lpf')
    assert sorted(nets) == sorted(f'xdut.{net}' for net in SETTLING_NETS)
    log = run_log(runs, 'startup-settled')
    assert f'rail check: {len(SETTLING_NETS)} nets of xdut' in log
    assert 'leaves the rails' not in log


# AC

def test_leapfrog_cases_tell_the_references_apart():
    # read against 0 dB, the R6 fault's -3 dB frequency would move well past the tolerance
    doubled = leapfrog_figures(r6scale=2.0)
    absolute = falling_crossing(lambda f: db(leapfrog(f, r6scale=2.0)) - CUT_DB) / 1e6
    assert doubled['dc_gain_db'] > 2.0
    assert absolute > doubled['f3db_mhz'] * (1 + 20 * UNITS['mhz'][1])
    assert leapfrog_figures()['f3db_mhz'] > doubled['f3db_mhz'] * (1 + 20 * UNITS['mhz'][1])


@pytest.mark.parametrize('case', list(LEAPFROG))
def test_ac_figures_match_hand_calculation(runs, case):
    assert_figures(runs[f'ac-{case}'][0], leapfrog_figures(**LEAPFROG[case]), f'ac on {case}',
                   AC_OTHERS)


def test_edge_cases_are_printed_past_the_rows(runs):
    rows = {row['name']: row for row in tomllib.loads(
        (REPO / 'signoff' / 'bw3_lpf.limits.toml').read_text())['spec']}
    fast = printed_figures(runs['ac-fast'][0])
    slow = printed_figures(runs['ac-slow'][0])
    assert fast['f3db_mhz'] > rows['f3db']['max']
    assert slow['f3db_mhz'] < rows['f3db']['min']
    assert fast['dc_gain_db'] > rows['dc_gain']['max']
    assert slow['dc_gain_db'] < rows['dc_gain']['min']


def test_codes_follow_the_trim_groups(runs):
    expected = {f'f3db_mhz_{code}': trim_rc_mhz(code) for code in range(16)}
    assert_figures(runs['codes-trim_rc'][0], expected, 'codes on trim_rc')


# DC

@pytest.mark.parametrize('case', list(SUPPLY))
def test_dc_figures_match_hand_calculation(runs, case):
    values = SUPPLY[case]
    expected = {'idd_ma': VDD / values['load'] * 1e3, 'vos_out_mv': values['offset'] * 1e3}
    assert_figures(runs[f'dc-{case}'][0], expected, f'dc on {case}')


# START-UP

def test_startup_cases_put_the_worst_integrator_apart():
    for case, worst in (('int1_worst', 0), ('int2_worst', 1), ('int3_worst', 2)):
        errors = [0.5 * shortfall(STARTUP[case][f'tau{i}']) * 1e3 for i in (1, 2, 3)]
        assert np.argmax(errors) == worst
        assert sorted(errors)[1] < 30 < max(errors)
    assert startup_figures(STARTUP['settled'])['startup_cm_err_mv'] < 0.01


@pytest.mark.parametrize('case', list(STARTUP))
def test_startup_figures_match_hand_calculation(runs, case):
    assert_figures(runs[f'startup-{case}'][0], startup_figures(STARTUP[case]),
                   f'startup on {case}')


def test_startup_diff_is_read_against_the_powered_dc_value(runs):
    got = printed_figures(runs['startup-offset_per_volt'][0])['startup_diff_mv']
    assert got == pytest.approx(KICK * shortfall(TAU_KICK) * 1e3, rel=UNITS['mv'][1])


# NO NETLIST OR NO SOLUTION
# test_bench.py covers the generic paths (a figure printed as nan or text, twice or not at
# all), so each bench gets one case of each here.

@pytest.mark.parametrize('deck', DECKS)
def test_missing_netlist_fails(runs, deck):
    assert_fails(runs[f'{deck}-no_netlist'][0], 'twins failed')


@pytest.mark.parametrize('deck', DECKS)
def test_stand_in_without_solution_fails(runs, deck):
    assert_fails(runs[f'{deck}-no_solution'][0], 'ngspice')
