import math

import pytest

from checks import bench
from checks.tests.test_bench import BENCHES, assert_fails, printed_figures
from checks.tests.test_trim_bench import stand_in

DECK = BENCHES / 'psrr.sp'

# STAND-IN VALUES (tests/cases/bench/psrr_coupling.spice)
TAU = 1e-6

# BENCH VALUES (benches/psrr.sp)
RIPPLE_HZ = 100e3
PSRR_MIN = 50.0

PSRR_TOLERANCE = 0.01  # dB


# HAND CALCULATION

def gain_at_ripple(gain):
    return gain / abs(1 + 2j * math.pi * RIPPLE_HZ * TAU)


def psrr_db(gain, couple_p, couple_n):
    return 20 * math.log10(gain_at_ripple(gain) / abs(couple_p - couple_n))


def coupling_for(gain, level_db):
    return gain_at_ripple(gain) / 10 ** (level_db / 20)


# STAND-INS AND RUNS

CASES = {
    'point_a': {'gain': 1.0, 'couple_p': 1e-3, 'couple_n': 0.0},
    'point_b': {'gain': 3.0, 'couple_p': 2e-3, 'couple_n': -0.5e-3},
    'under_limit': {'gain': 1.0, 'couple_p': coupling_for(1.0, PSRR_MIN - 0.1), 'couple_n': 0.0},
    'over_limit': {'gain': 1.0, 'couple_p': coupling_for(1.0, PSRR_MIN + 0.1), 'couple_n': 0.0},
    # either output read alone would see 10 mV per volt
    'nearly_common_mode': {'gain': 1.0, 'couple_p': 10e-3, 'couple_n': 10e-3 - 1e-8},
    'positive_only': {'gain': 1.0, 'couple_p': 10e-3, 'couple_n': 0.0},
    'negative_only': {'gain': 1.0, 'couple_p': 0.0, 'couple_n': 10e-3},
    'large_gain': {'gain': 10.0, 'couple_p': 1e-3, 'couple_n': 0.0},
    'large_coupling': {'gain': 1e-3, 'couple_p': 10e-3, 'couple_n': 0.0},
}


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together):
    root = tmp_path_factory.mktemp('psrr')
    inputs = root / 'inputs'
    inputs.mkdir()
    planned = {}

    def plan(case, netlist):
        planned[case] = (DECK, root / case, dict(SIGNOFF_NETLIST=str(netlist)))

    for case, values in CASES.items():
        plan(case, stand_in(inputs, 'psrr_coupling', **values))
    plan('common_mode', stand_in(inputs, 'psrr_coupling', couple_p=10e-3, couple_n=10e-3))
    plan('no_netlist', inputs / 'none.spice')
    return run_together(planned)


def printed_psrr(runs, case):
    got = printed_figures(runs[case])
    assert sorted(got) == sorted(bench.declared_figures(DECK.read_text())) == ['psrr_100k_db']
    return got['psrr_100k_db']


# FIGURE AGAINST THE HAND CALCULATION

@pytest.mark.parametrize('case', list(CASES))
def test_psrr_matches_hand_calculation(runs, case):
    assert printed_psrr(runs, case) == pytest.approx(psrr_db(**CASES[case]), abs=PSRR_TOLERANCE)


def test_limit_cases_lie_either_side():
    assert psrr_db(**CASES['under_limit']) == pytest.approx(PSRR_MIN - 0.1, abs=1e-9)
    assert psrr_db(**CASES['over_limit']) == pytest.approx(PSRR_MIN + 0.1, abs=1e-9)


def test_limit_cases_print_either_side(runs):
    assert printed_psrr(runs, 'under_limit') < PSRR_MIN < printed_psrr(runs, 'over_limit')


# THE DIFFERENCE OF THE OUTPUTS

def test_nearly_common_mode_coupling_is_rejected(runs):
    one_output = 20 * math.log10(gain_at_ripple(1.0) / 10e-3)
    assert one_output < PSRR_MIN
    assert printed_psrr(runs, 'nearly_common_mode') > 150


def test_common_mode_coupling_is_rejected(runs):
    assert printed_psrr(runs, 'common_mode') > 150


def test_one_sided_coupling_reads_alike_on_either_output(runs):
    assert printed_psrr(runs, 'positive_only') == pytest.approx(
        printed_psrr(runs, 'negative_only'), abs=PSRR_TOLERANCE)


def test_sign_follows_gain_over_coupling(runs):
    assert printed_psrr(runs, 'large_gain') > 0 > printed_psrr(runs, 'large_coupling')


# MISSING NETLIST

def test_missing_netlist_fails(runs):
    assert_fails(runs['no_netlist'], 'twins failed')
