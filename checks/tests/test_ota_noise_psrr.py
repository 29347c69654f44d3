import math
import tomllib

import pytest

from checks import bench
from checks.tests.test_bench import (BENCHES, CASES, REPO, assert_fails, knob_copy,
                                     printed_figures)

NOISE_DECK = BENCHES / 'ota_noise.sp'
PSRR_DECK = BENCHES / 'ota_psrr.sp'
NOISE_MODEL = CASES / 'ota_noise_model.spice'
PSRR_MODEL = CASES / 'ota_psrr_model.spice'
WRONG_PORTS = CASES / 'ota_wrong_ports.spice'
CONFIG = REPO / 'signoff' / 'bw3_lpf.toml'
LIMIT_ROWS = {  # figure: row, qualified figure, bound
    'vn_in_10k_nv': ('ota_noise_10k', 'ota_noise.vn_in_10k_nv', 'max'),
    'vn_in_100k_nv': ('ota_noise_100k', 'ota_noise.vn_in_100k_nv', 'max'),
    'psrr_vdd_db': ('ota_psrr_vdd', 'ota_psrr.psrr_vdd_db', 'min'),
    'psrr_vss_db': ('ota_psrr_vss', 'ota_psrr.psrr_vss_db', 'min'),
}

# STAND-IN VALUES (tests/cases/bench/ota_noise_model.spice and ota_psrr_model.spice)
GM = 1e-3
NOISE_RGAIN = 2e6
PSRR_RGAIN = 100e6
PSRR_CGAIN = 5e-12
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# BENCH VALUES (benches/ota_noise.sp, benches/ota_psrr.sp and header_tt.spice)
NOISE_HZ = (10e3, 100e3)
RIPPLE_HZ = 100e3
R0 = 50e3
CINT1 = 3.4e-12

NOISE_TOLERANCE = 0.005  # of the figure
PSRR_TOLERANCE = 0.02  # dB


# LIMITS

def spec_rows():
    return {row['name']: row for row in tomllib.loads(CONFIG.read_text()).get('spec', [])}


def limits():
    """The limit of each figure, or None while its row is missing or reads another figure."""
    rows = spec_rows()
    found = {}
    for figure, (name, qualified, bound) in LIMIT_ROWS.items():
        row = rows.get(name, {})
        found[figure] = row.get(bound) if row.get('figure') == qualified else None
    return found


def limit(figure):
    name, qualified, bound = LIMIT_ROWS[figure]
    row = spec_rows().get(name)
    if row is None:
        pytest.fail(f'no row {name} in {CONFIG.relative_to(REPO)}')
    assert row.get('figure') == qualified, f'row {name} reads {row.get("figure")}'
    assert row.get('cell') == 'miller_ota', f'row {name} is for {row.get("cell")}'
    assert bound in row, f'row {name} has no {bound}'
    return row[bound]


# HAND CALCULATION

def thermal(ohms):
    return 4 * BOLTZMANN * KELVIN * ohms


def noise_nv(f, rnoise, cnoise):
    """Input-referred density: the real part of R parallel C on each input, and RGAIN taken
    back through the transconductance."""
    network = rnoise / (1 + (2 * math.pi * f * rnoise * cnoise) ** 2)
    power = 2 * thermal(network) + thermal(NOISE_RGAIN) / (GM * NOISE_RGAIN) ** 2
    return math.sqrt(power) * 1e9


def noise_figures(values):
    low, high = (noise_nv(f, **values) for f in NOISE_HZ)
    return {'vn_in_10k_nv': low, 'vn_in_100k_nv': high}


def noise_values(targets_nv):
    """RNOISE and CNOISE that give the target densities at 10 kHz and 100 kHz."""
    floor = thermal(NOISE_RGAIN) / (GM * NOISE_RGAIN) ** 2
    low, high = ((target * 1e-9) ** 2 - floor for target in targets_nv)
    ratio = low / high
    inverse_pole = (ratio - 1) / (NOISE_HZ[1] ** 2 - ratio * NOISE_HZ[0] ** 2)
    rnoise = low * (1 + NOISE_HZ[0] ** 2 * inverse_pole) / (2 * thermal(1.0))
    pole = 1 / math.sqrt(inverse_pole)
    return {'rnoise': rnoise, 'cnoise': 1 / (2 * math.pi * rnoise * pole)}


def loop_rejection(f=RIPPLE_HZ):
    s = 2j * math.pi * f
    gain = GM * PSRR_RGAIN / (1 + s * PSRR_RGAIN * PSRR_CGAIN)
    forward = 1 / R0 + s * CINT1  # R5 C4
    ground = 2 / R0 + 1 / R0  # R4 R6
    return abs(1 + gain * forward / (forward + ground))


def psrr_db(couple_p, couple_n):
    return 20 * math.log10(loop_rejection() / abs(couple_p - couple_n))


def psrr_figures(values):
    return {'psrr_vdd_db': psrr_db(values['vdd_p'], values['vdd_n']),
            'psrr_vss_db': psrr_db(values['vss_p'], values['vss_n'])}


def coupling_for(level_db):
    return loop_rejection() / 10 ** (level_db / 20)


# STAND-INS AND RUNS

NOISE_CASES = {
    'flat': {'rnoise': 10e3, 'cnoise': 1e-18},
    'pole_30k': {'rnoise': 100e3, 'cnoise': 1 / (2 * math.pi * 100e3 * 30e3)},
}
PSRR_CASES = {
    'unequal': {'vdd_p': 1e-3, 'vdd_n': 0.0, 'vss_p': 0.0, 'vss_n': 3e-3},
    'both_outputs': {'vdd_p': 2e-3, 'vdd_n': -0.5e-3, 'vss_p': 0.4e-3, 'vss_n': 1e-3},
    'one_sided': {'vdd_p': 10e-3, 'vdd_n': 0.0, 'vss_p': 0.0, 'vss_n': 10e-3},
    # an exact match leaves no difference at all, and the figure would be infinite
    'nearly_common_mode': {'vdd_p': 10e-3, 'vdd_n': 10e-3 - 10e-9,
                           'vss_p': 10e-3 + 10e-9, 'vss_n': 10e-3},
}
NOISE_LIMIT_CASES = {'over_10k': (1.01, 0.99), 'over_100k': (0.99, 1.01)}  # of each limit
PSRR_LIMIT_CASES = {'vdd_past': (-0.1, 0.1), 'vss_past': (0.1, -0.1)}  # dB from each limit


def limit_cases(found):
    """Stand-in values of the cases either side of the limits, while the rows exist."""
    cases = {}
    if found['vn_in_10k_nv'] is not None and found['vn_in_100k_nv'] is not None:
        for case, scales in NOISE_LIMIT_CASES.items():
            targets = [scale * found[name] for scale, name in
                       zip(scales, ('vn_in_10k_nv', 'vn_in_100k_nv'))]
            cases[f'noise-{case}'] = noise_values(targets)
    if found['psrr_vdd_db'] is not None and found['psrr_vss_db'] is not None:
        for case, (vdd_offset, vss_offset) in PSRR_LIMIT_CASES.items():
            cases[f'psrr-{case}'] = {
                'vdd_p': coupling_for(found['psrr_vdd_db'] + vdd_offset), 'vdd_n': 0.0,
                'vss_p': 0.0, 'vss_n': coupling_for(found['psrr_vss_db'] + vss_offset)}
    return cases


@pytest.fixture(scope='module')
def stand_ins():
    cases = {f'noise-{case}': values for case, values in NOISE_CASES.items()}
    cases.update({f'psrr-{case}': values for case, values in PSRR_CASES.items()})
    cases.update(limit_cases(limits()))
    return cases


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together, stand_ins):
    root = tmp_path_factory.mktemp('ota_noise_psrr')
    inputs = root / 'inputs'
    inputs.mkdir()
    decks = {'noise': (NOISE_DECK, NOISE_MODEL), 'psrr': (PSRR_DECK, PSRR_MODEL)}
    planned = {}

    def plan(name, netlist):
        planned[name] = (decks[name.split('-')[0]][0], root / name,
                         {'SIGNOFF_NETLIST': str(netlist)})

    for name, values in stand_ins.items():
        plan(name, knob_copy(inputs, decks[name.split('-')[0]][1], **values))
    for deck in decks:
        plan(f'{deck}-no_netlist', inputs / 'none.spice')
        plan(f'{deck}-wrong_ports', WRONG_PORTS)
    done = run_together(planned)
    return {name: (done[name], folder) for name, (_, folder, _) in planned.items()}


def figures(runs, name):
    deck = NOISE_DECK if name.startswith('noise') else PSRR_DECK
    got = printed_figures(runs[name][0])
    assert sorted(got) == sorted(bench.declared_figures(deck.read_text()))
    return got


def expected(stand_ins, name):
    values = stand_ins[name]
    return noise_figures(values) if name.startswith('noise') else psrr_figures(values)


def test_decks_declare_the_figures_of_the_rows():
    declared = (bench.declared_figures(NOISE_DECK.read_text())
                + bench.declared_figures(PSRR_DECK.read_text()))
    assert sorted(declared) == sorted(LIMIT_ROWS)


# NOISE AGAINST THE HAND CALCULATION

def test_noise_stand_ins_tell_the_frequencies_apart():
    low, high = noise_figures(NOISE_CASES['pole_30k']).values()
    assert low > 3 * high


@pytest.mark.parametrize('case', list(NOISE_CASES))
def test_noise_matches_hand_calculation(runs, stand_ins, case):
    got = figures(runs, f'noise-{case}')
    for name, want in expected(stand_ins, f'noise-{case}').items():
        print(f'\n{case} {name}: bench {got[name]:.4f}, hand {want:.4f}')
        assert got[name] == pytest.approx(want, rel=NOISE_TOLERANCE), name


def test_noise_limit_values_reach_their_targets():
    targets = (45.0, 25.0)
    values = noise_values(targets)
    assert list(noise_figures(values).values()) == pytest.approx(targets, rel=1e-9)


@pytest.mark.parametrize('case', list(NOISE_LIMIT_CASES))
def test_noise_limit_cases_print_either_side(runs, stand_ins, case):
    high = {name: limit(name) for name in ('vn_in_10k_nv', 'vn_in_100k_nv')}
    got = figures(runs, f'noise-{case}')
    for scale, (name, want) in zip(NOISE_LIMIT_CASES[case],
                                   expected(stand_ins, f'noise-{case}').items()):
        assert got[name] == pytest.approx(want, rel=NOISE_TOLERANCE), name
        assert (got[name] > high[name]) == (scale > 1), f'{name} {got[name]} against {high[name]}'


# PSRR AGAINST THE HAND CALCULATION

@pytest.mark.parametrize('case', list(PSRR_CASES))
def test_psrr_matches_hand_calculation(runs, stand_ins, case):
    got = figures(runs, f'psrr-{case}')
    for name, want in expected(stand_ins, f'psrr-{case}').items():
        print(f'\n{case} {name}: bench {got[name]:.3f} dB, hand {want:.3f} dB')
        assert got[name] == pytest.approx(want, abs=PSRR_TOLERANCE), name


def test_common_mode_coupling_is_rejected(runs):
    common = figures(runs, 'psrr-nearly_common_mode')
    one_sided = figures(runs, 'psrr-one_sided')
    for name in common:
        assert common[name] > one_sided[name] + 100, name


@pytest.mark.parametrize('case', list(PSRR_LIMIT_CASES))
def test_psrr_limit_cases_print_either_side(runs, stand_ins, case):
    low = {name: limit(name) for name in ('psrr_vdd_db', 'psrr_vss_db')}
    got = figures(runs, f'psrr-{case}')
    for offset, (name, want) in zip(PSRR_LIMIT_CASES[case],
                                    expected(stand_ins, f'psrr-{case}').items()):
        assert got[name] == pytest.approx(want, abs=PSRR_TOLERANCE), name
        assert (got[name] < low[name]) == (offset < 0), f'{name} {got[name]} against {low[name]}'


# MISSING OR GARBLED NETLIST

@pytest.mark.parametrize('deck', ['noise', 'psrr'])
def test_missing_netlist_fails(runs, deck):
    assert_fails(runs[f'{deck}-no_netlist'][0], 'twins failed')


@pytest.mark.parametrize('deck', ['noise', 'psrr'])
def test_wrong_ports_fail(runs, deck):
    done, folder = runs[f'{deck}-wrong_ports']
    assert_fails(done, 'exited with 1')
    assert 'subcircuit type "miller_ota"' in (folder / 'ngspice.out').read_text()
