import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from checks import bench

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / 'tests' / 'cases' / 'bench'
BENCHES = REPO / 'benches'
MODEL = CASES / 'miller_ota_model.spice'
HEADER = CASES / 'header_tt.spice'

# STAND-IN VALUES (tests/cases/bench/miller_ota_model.spice)
GAIN = 1e-3 * 2e6  # G1 R1, the second stage has unity gain
POLE1 = 1 / (2 * math.pi * 2e6 * 5e-12)  # R1 C1
POLE2 = 1 / (2 * math.pi * 1e3 * 2e-12)  # R2 C2
OFFSET_IN = 1e-6 / 1e-3  # IOS / G1
ROUT = 300.0
CIN = 1e-12
CM_GAIN = 1e-3 * 100e6  # GCREF RC1
CM_POLE1 = 1 / (2 * math.pi * 100e6 * 30e-12)
CM_POLE2 = 1 / (2 * math.pi * 1e3 * 3e-12)
CM_OFFSET = 10e-6 / 1e-3  # ICOFF / GCREF
SUPPLY_CURRENT = 250e-6
TAIL_DROP = 0.6

# BENCH VALUES (benches/*.sp and header_tt.spice)
VDD = 1.8
VCM = VDD / 2
R0 = 50e3
CINT1 = CINT3 = 3.4e-12
CLOAD = 5e-12
IBIAS = 10e-6
CMERR = 0.03
L_FEEDBACK = 1e9
C_COUPLING = 1.0


def signoff_env(folder, **changes):
    env = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(HEADER),
               SIGNOFF_NETLIST=str(MODEL), SIGNOFF_TEMP='27', SIGNOFF_RES='typ')
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


def run_bench(deck, folder, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    # the time-out only stops a hung run; the filter's bits deck takes 131 s on one idle
    # 2.0 GHz core
    return subprocess.run([sys.executable, '-m', 'checks.bench', str(deck)], cwd=REPO,
                          env=signoff_env(folder, **changes), capture_output=True, text=True,
                          timeout=600)


def printed_figures(done):
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(' = ')
        figures[name] = float(value)
    return figures


def assert_fails(done, message):
    assert done.returncode != 0
    assert done.stdout == ''
    assert message in done.stderr


def assert_stand_in_figures(deck, names, expected, done):
    """The deck declares exactly names, and each run prints and is expected to print them."""
    declared = bench.declared_figures((BENCHES / f'{deck}.sp').read_text())
    assert sorted(declared) == sorted(names)
    for stand_in, run in done.items():
        assert sorted(expected(deck, stand_in)) == sorted(declared)
        assert sorted(printed_figures(run)) == sorted(declared)


def knob_copy(folder, source, **values):
    """A copy of a stand-in with each named .param knob set, one file per call."""
    text = source.read_text()
    for key, value in values.items():
        text, count = re.subn(rf'\b{key}=\S+', f'{key}={value:.9g}', text)
        assert count == 1, f'{key} in {source.name}'
    path = folder / f'{source.stem}_{len(list(folder.glob("*.spice")))}.spice'
    path.write_text(text)
    return path


def assert_figure(units, label, name, got, want):
    kind, tolerance = units[name.rsplit('_', 1)[1]]
    assert got == pytest.approx(want, **{kind: tolerance}), f'{label}, {name}: {got} against {want}'


# PARSER

def test_figures_line_is_read():
    deck = 'title\n* figures: a_db b_mv\nR1 a 0 1\n'
    assert bench.declared_figures(deck) == ['a_db', 'b_mv']


@pytest.mark.parametrize('deck', ['title\nR1 a 0 1\n', 'title\n* figures:\nR1 a 0 1\n'])
def test_deck_without_figures_fails(deck):
    with pytest.raises(bench.BenchError, match='figures'):
        bench.declared_figures(deck)


def test_undeclared_lines_are_ignored():
    log = 'f1a                 =  2.903457e+07\na_db = 3.5\nb_mv = -0.25\n'
    assert bench.parse_figures(log, ['a_db', 'b_mv']) == {'a_db': 3.5, 'b_mv': -0.25}


@pytest.mark.parametrize('log, message', [
    ('a_db = 3.5\n', 'not printed: b_mv'),
    ('a_db = 3.5\nb_mv =\n', 'not printed: b_mv'),
    ('a_db = 3.5\nb_mv = 1.0 mV\n', 'not printed: b_mv'),
    ('a_db = 3.5\nb_mv = 1\na_db = 3.5\n', 'a_db printed twice'),
    ('a_db = nan\nb_mv = 1\n', 'a_db is nan'),
    ('a_db = -inf\nb_mv = 1\n', 'a_db is -inf'),
    ('a_db = 3.5\nb_mv = high\n', 'b_mv is not a number'),
])
def test_bad_figure_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_figures(log, ['a_db', 'b_mv'])


def test_includes_follow_title():
    deck = bench.assemble('title\n* figures: fig\nR1 a 0 1\n', '/kit/header.spice',
                          'cells_twins.spice')
    assert deck.splitlines() == ['title', '.option num_threads=1', '.include /kit/header.spice',
                                 '.include cells_twins.spice', '* figures: fig', 'R1 a 0 1']


# RUNNER ON TINY DECKS

TINY = """tiny bench
{figures}
{netlist}
.control
{analysis}
{body}
.endc
.end
"""


def tiny_deck(folder, body, figures='* figures: fig', netlist='V1 a 0 1\nR1 a 0 1k',
              analysis='op'):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / 'tiny.sp'
    deck.write_text(TINY.format(figures=figures, netlist=netlist, analysis=analysis, body=body))
    return deck


def test_tiny_deck_passes(tmp_path):
    deck = tiny_deck(tmp_path / 'in', 'let fig = v(a)*2\necho "fig = $&fig"')
    done = run_bench(deck, tmp_path / 'run')
    assert printed_figures(done) == {'fig': 2.0}


@pytest.mark.parametrize('case', [
    dict(figures='', body='echo "fig = 1"', message="no '* figures:' line"),
    dict(figures='* figures: fig other', body='echo "fig = 1"', message='not printed: other'),
    dict(body='echo "fig = 1"\necho "fig = 1"', message='printed twice'),
    dict(body='echo "fig = nan"', message='fig is nan'),
    dict(body='echo "fig = high"', message='not a number'),
    dict(netlist='V1 a 0 1\nX1 a 0 nosuch', body='echo "fig = 1"', message='exited with 1'),
    dict(netlist='V1 a 0 1\nD1 a 0 nomodel', body='echo "fig = 1"', message='exited with 1'),
    dict(body='let fig = v(b)*2\necho "fig = $&fig"', message='is not available'),
    dict(netlist='V1 a 0 ac 1\nR1 a 0 1k', analysis='ac dec 10 1k 1meg',
         body='meas ac f0 when vdb(a)=-10 fall=1\nlet fig = f0\necho "fig = $&fig"',
         message='ngspice: meas ac f0'),
], ids=['no_figures_line', 'not_printed', 'twice', 'nan', 'text', 'unknown_subckt',
        'unknown_model', 'unknown_node', 'failed_measure'])
def test_tiny_deck_fails(tmp_path, case):
    message = case.pop('message')
    deck = tiny_deck(tmp_path / 'in', **case)
    assert_fails(run_bench(deck, tmp_path / 'run'), message)


@pytest.mark.parametrize('name', ['SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST',
                                  'SIGNOFF_TEMP'])
def test_missing_variable_fails(tmp_path, name):
    done = run_bench(BENCHES / 'ota_dc.sp', tmp_path, **{name: None})
    assert_fails(done, name)
    assert 'is not set' in done.stderr


def test_missing_res_corner_is_nominal(tmp_path):
    deck = tiny_deck(tmp_path / 'in', 'echo "fig = 1"')
    assert printed_figures(run_bench(deck, tmp_path / 'run', SIGNOFF_RES=None)) == {'fig': 1.0}


@pytest.mark.parametrize('res', ['fast', 'HIGH', 'ss'])
def test_unknown_res_corner_fails(tmp_path, res):
    done = run_bench(BENCHES / 'ota_dc.sp', tmp_path, SIGNOFF_RES=res)
    assert_fails(done, 'unknown resistor corner')


def test_missing_netlist_fails(tmp_path):
    done = run_bench(BENCHES / 'ota_dc.sp', tmp_path, SIGNOFF_NETLIST=str(tmp_path / 'none.spice'))
    assert_fails(done, 'twins failed')


def test_missing_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, '-m', 'checks.bench', str(BENCHES / 'ota_dc.sp')],
                          cwd=REPO, env=signoff_env(tmp_path / 'none'), capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ''


def test_unreadable_temperature_fails(tmp_path):
    done = run_bench(BENCHES / 'ota_dc.sp', tmp_path, SIGNOFF_TEMP='hot')
    assert done.returncode != 0
    assert done.stdout == ''


def test_relative_header_is_read_from_working_directory(tmp_path):
    done = run_bench(BENCHES / 'ota_dc.sp', tmp_path,
                     SIGNOFF_HEADER=str(HEADER.relative_to(REPO)),
                     SIGNOFF_NETLIST=str(MODEL.relative_to(REPO)))
    assert set(printed_figures(done)) == {'dc_gain_db', 'vocm_err_mv', 'idd_ua', 'tail_vds_mv',
                                          'vos_in_mv'}


# HAND CALCULATION

def laplace(f):
    return 2j * math.pi * np.asarray(f, dtype=float)


def diff_gain(f):
    f = np.asarray(f, dtype=float)
    return GAIN / ((1 + 1j * f / POLE1) * (1 + 1j * f / POLE2))


def cm_gain(f):
    f = np.asarray(f, dtype=float)
    return CM_GAIN / ((1 + 1j * f / CM_POLE1) * (1 + 1j * f / CM_POLE2))


def series(a, b):
    return a * b / (a + b)


def integrator1(f):
    s = laplace(f)
    return 1 / R0, 1 / R0 + s * CINT1, 2 / R0 + 1 / R0  # R7 | R5 C4 | R4 R6


def integrator3(f):
    s = laplace(f)
    return 1 / R0 + s * CLOAD, 1 / R0 + s * CINT3, 1 / R0  # R8 CL3 | R10 C6 | R9


def output_share(load):
    return (1 / ROUT) / (1 / ROUT + load)


def integrator_loop(network):
    def gain(f):
        load, forward, ground = network(f)
        ground = ground + laplace(f) * CIN
        feedback = forward / (forward + ground)
        return diff_gain(f) * output_share(load + series(forward, ground)) * feedback
    return gain


def unity_loop(f):
    return diff_gain(f) * output_share(2 / R0 + laplace(f) * (CLOAD + CIN))  # RLU CLU input


def cm_loop(f):
    load, forward, ground = integrator1(f)
    return cm_gain(f) * output_share(load + series(forward, ground + laplace(f) * CIN))


def phase_deg(loop, f):
    """Continuous phase from 1 kHz, as ngspice's cph gives it."""
    grid = np.logspace(3, math.log10(f), 4000)
    return float(np.degrees(np.unwrap(np.angle(loop(grid))))[-1])


def unity_crossings(loop):
    grid = np.logspace(3, 9, 6001)
    level = np.log(np.abs(loop(grid)))
    found = []
    for i in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        low, high = grid[i], grid[i + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(loop(middle)) > 1) == (level[i] > 0):
                low = middle
            else:
                high = middle
        found.append((math.sqrt(low * high), level[i] > 0))
    return found


def margin_and_crossing(loop):
    crossings = unity_crossings(loop)
    first_fall = next(f for f, falling in crossings if falling)
    last = crossings[-1][0]
    margin = 180 + min(phase_deg(loop, first_fall), phase_deg(loop, last))
    return margin, first_fall, last


def gbw_mhz(network, f=2e6):
    # In the voltage-injection run the input capacitance hangs on the injected side of the
    # source, so it does not load the feedback node, and it feeds a little current forward.
    load, forward, ground = network(f)
    feedback = forward / (forward + ground)
    gain = ((diff_gain(f) / ROUT + laplace(f) * CIN * feedback)
            / (1 / ROUT + load + series(forward, ground)))
    return float(abs(gain) * f / 1e6)


def open_loop_gain_db(f=10.0):
    s = complex(laplace(f))
    inductor = 1 / (s * L_FEEDBACK)
    # half circuit of oap and gap, with oan = -oap and gan = -gap
    matrix = np.array([
        [1 / ROUT + 2 / R0 + inductor, -complex(diff_gain(f)) / ROUT + inductor],
        [inductor, s * C_COUPLING + inductor + s * CIN],
    ])
    output, _ = np.linalg.solve(matrix, np.array([0, s * C_COUPLING]))
    return 20 * math.log10(abs(output))


def output_cm(load):
    """DC output common mode with a conductance from each output to VCM."""
    drive = CM_GAIN * (VCM + CM_OFFSET) / ROUT + VCM * load
    return drive / ((1 + CM_GAIN) / ROUT + load)


def input_offset(load):
    """Differential input held by unity DC feedback from the outputs."""
    gain = GAIN * output_share(load)
    return OFFSET_IN * gain / (1 + gain)


def expected_loop():
    pm1, _, _ = margin_and_crossing(integrator_loop(integrator1))
    pm3, _, _ = margin_and_crossing(integrator_loop(integrator3))
    pmu, _, ugf = margin_and_crossing(unity_loop)
    pmc, _, _ = margin_and_crossing(cm_loop)
    return {
        'gbw_int1_mhz': gbw_mhz(integrator1),
        'gbw_int3_mhz': gbw_mhz(integrator3),
        'pm_int1_deg': pm1,
        'pm_int3_deg': pm3,
        'pm_unity_deg': pmu,
        'ugf_unity_mhz': ugf / 1e6,
        'cmfb_pm_deg': pmc,
    }


def expected_dc():
    return {
        'dc_gain_db': open_loop_gain_db(),
        'vocm_err_mv': abs(output_cm(2 / R0) - VCM) * 1e3,
        'idd_ua': (SUPPLY_CURRENT + IBIAS) * 1e6,
        'tail_vds_mv': (VCM - CMERR - TAIL_DROP) * 1e3,
        'vos_in_mv': input_offset(2 / R0) * 1e3,
    }


def expected_startup():
    # no DC current flows into the inputs, so each output carries no load at DC
    return {
        'startup_cm_err_mv': abs(output_cm(0.0) - VCM) * 1e3,
        'startup_diff_mv': GAIN * OFFSET_IN / (1 + GAIN) * 1e3,
    }


def test_hand_calculation_sees_one_crossing_per_loop():
    for loop in (integrator_loop(integrator1), integrator_loop(integrator3), unity_loop, cm_loop):
        assert len(unity_crossings(loop)) == 1


def test_stand_in_margins_lie_apart():
    # a margin taken from the wrong loop must fall outside the tolerance
    loop = expected_loop()
    margins = sorted(loop[name] for name in ('pm_int1_deg', 'pm_int3_deg', 'pm_unity_deg',
                                             'cmfb_pm_deg'))
    assert margins[0] > 45
    assert min(np.diff(margins)) > 4 * TOLERANCE['deg'][1]


# BENCHES ON THE STAND-IN

TOLERANCE = {'deg': ('abs', 1.0), 'db': ('abs', 0.05), 'mhz': ('rel', 0.01),
             'mv': ('rel', 0.005), 'ua': ('rel', 0.005)}
EXPECTED = {'ota_loop': expected_loop, 'ota_dc': expected_dc, 'ota_startup': expected_startup}
FIGURES = {
    'ota_loop': ['gbw_int1_mhz', 'gbw_int3_mhz', 'pm_int1_deg', 'pm_int3_deg', 'pm_unity_deg',
                 'ugf_unity_mhz', 'cmfb_pm_deg'],
    'ota_dc': ['dc_gain_db', 'vocm_err_mv', 'idd_ua', 'tail_vds_mv', 'vos_in_mv'],
    'ota_startup': ['startup_cm_err_mv', 'startup_diff_mv'],
}


@pytest.fixture(scope='module')
def measured(tmp_path_factory):
    results = {}
    for deck in EXPECTED:
        done = run_bench(BENCHES / f'{deck}.sp', tmp_path_factory.mktemp(deck))
        results[deck] = printed_figures(done)
    return results


@pytest.fixture(scope='module')
def expected():
    return {deck: calculate() for deck, calculate in EXPECTED.items()}


@pytest.mark.parametrize('deck', list(EXPECTED))
def test_every_declared_figure_is_checked(deck, expected, measured):
    declared = bench.declared_figures((BENCHES / f'{deck}.sp').read_text())
    assert sorted(declared) == sorted(FIGURES[deck]) == sorted(expected[deck])
    assert sorted(measured[deck]) == sorted(declared)


@pytest.mark.parametrize('deck, name', [(deck, name) for deck in FIGURES for name in FIGURES[deck]])
def test_figure_matches_hand_calculation(deck, name, expected, measured):
    kind, tolerance = TOLERANCE[name.rsplit('_', 1)[1]]
    want, got = expected[deck][name], measured[deck][name]
    if kind == 'abs':
        assert got == pytest.approx(want, abs=tolerance), f'{deck} {name}: {got} against {want}'
    else:
        assert got == pytest.approx(want, rel=tolerance), f'{deck} {name}: {got} against {want}'


# KNOWN BLIND SPOTS OF THE STAND-IN
# Each case breaks a copy of ota_loop.sp and asks for one figure to leave its tolerance.

def caught(mutated_text, folder, expected):
    deck = folder / 'ota_loop.sp'
    deck.write_text(mutated_text)
    got = printed_figures(run_bench(deck, folder / 'run'))
    for name, want in expected['ota_loop'].items():
        kind, tolerance = TOLERANCE[name.rsplit('_', 1)[1]]
        limit = tolerance if kind == 'abs' else tolerance * abs(want)
        if abs(got[name] - want) > limit:
            return True
    return False


@pytest.mark.xfail(strict=True, reason='the stand-in gives gbw_int1 and gbw_int3 within 0.26%')
def test_swapped_gbw_figures_are_caught(tmp_path, expected):
    text = (BENCHES / 'ota_loop.sp').read_text()
    one = 'echo "gbw_int1_mhz = $&gbw_int1_mhz"'
    three = 'echo "gbw_int3_mhz = $&gbw_int3_mhz"'
    swapped = text.replace(one, '@').replace(three, one.replace('$&gbw_int1', '$&gbw_int3'))
    swapped = swapped.replace('@', three.replace('$&gbw_int3', '$&gbw_int1'))
    assert swapped != text
    assert caught(swapped, tmp_path, expected)


@pytest.mark.xfail(strict=True, reason='integrator 1 crosses 0 dB where C4 dominates its feedback')
def test_one_sided_r4_change_is_caught(tmp_path, expected):
    text = (BENCHES / 'ota_loop.sp').read_text()
    changed = text.replace('R4P vcm x1p {r0/2}', 'R4P vcm x1p {r0}')
    assert changed != text
    assert caught(changed, tmp_path, expected)
