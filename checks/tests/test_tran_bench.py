import math
import re

import pytest

from checks.tests.test_bench import BENCHES, CASES, assert_fails, knob_copy, printed_figures
from checks.tests.test_filter_benches import deck_copy

DECK = BENCHES / 'tran.sp'

# BENCH VALUES (benches/tran.sp)
AMPLITUDE = 0.5  # differential peak
FUNDAMENTAL = 100e3
LIMIT_DB = -60.0
POST_LINE = '* post: checks.thd wave.txt --fundamental 100e3 --start 10e-6'
FOURIER_THD = re.compile(r'No\. Harmonics: \d+, THD: (\S+) %')


# HAND CALCULATION

def harmonics(a1=1.0, a2=0.0, a3=0.0, tau=0.0, **_):
    """Output amplitudes of harmonics 1, 2 and 3 of the polynomial, after a first-order pole."""
    levels = [a1 * AMPLITUDE + 3 * a3 * AMPLITUDE ** 3 / 4, a2 * AMPLITUDE ** 2 / 2,
              a3 * AMPLITUDE ** 3 / 4]
    return [level / abs(1 + 2j * math.pi * k * FUNDAMENTAL * tau)
            for k, level in enumerate(levels, 1)]


def closed_form_db(**knobs):
    first, *others = harmonics(**knobs)
    return 20 * math.log10(math.hypot(*others) / first)


def cubic_for(target_db):
    """a3 that gives target_db with a1 = 1 and no a2."""
    ratio = 10 ** (target_db / 20)
    return ratio * AMPLITUDE / (AMPLITUDE ** 3 / 4 * (1 - 3 * ratio))


# STAND-INS AND RUNS

HAND = {
    'third': {'a3': 0.05},
    'second_and_third': {'a2': 0.01, 'a3': 0.04},
}
EDGE = {'past': -59.8, 'inside': -60.2}
SETTLING = {  # pole and offset die out before 10 us, or the offset lasts past it
    'settled': {'a3': 0.05, 'tau': 1e-6, 'offset': 0.1, 'tau_offset': 1e-6},
    'lasting': {'a3': 0.05, 'tau': 1e-6, 'offset': 0.1, 'tau_offset': 20e-6},
}
BAD_DECKS = {  # line of tran.sp, its replacement, message
    'unwritten_wave': ('wrdata wave.txt vdm', 'wrdata other.txt vdm',
                       'thd: wave.txt: No such file or directory'),
    'partial_period': ('--start 10e-6', '--start 12.5e-6', 'not a whole number'),
    'empty_post': (POST_LINE, '* post:', "'* post:' line names no module"),
    'unknown_module': ('* post: checks.thd', '* post: checks.nosuch',
                       'No module named checks.nosuch'),
}
BAD_NETLISTS = {
    'no_solution': (CASES / 'bw3_lpf_no_solution.spice', 'ngspice exited with 1'),
    'no_netlist': (None, 'none.spice: No such file or directory'),
}


def stand_in(folder, name, **knobs):
    return knob_copy(folder, CASES / f'tran_{name}.spice', **knobs)


def jobs(root):
    planned = {}
    inputs = root / 'inputs'
    inputs.mkdir()

    def plan(name, netlist, deck=DECK):
        planned[name] = (deck, root / name, {'SIGNOFF_NETLIST': str(netlist)})

    for case, knobs in HAND.items():
        plan(case, stand_in(inputs, 'poly', **knobs))
    for case, target in EDGE.items():
        plan(case, stand_in(inputs, 'poly', a3=cubic_for(target)))
    for case, knobs in SETTLING.items():
        plan(case, stand_in(inputs, 'settling', **knobs))
    settled = stand_in(inputs, 'settling', **SETTLING['settled'])
    plan('settled_from_zero', settled, deck_copy(inputs, 'tran', '--start 10e-6', '--start 0'))
    for case, (old, new, _) in BAD_DECKS.items():
        plan(case, settled, deck_copy(inputs, 'tran', old, new))
    for case, (netlist, _) in BAD_NETLISTS.items():
        plan(case, netlist or inputs / 'none.spice')
    return planned


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together):
    planned = jobs(tmp_path_factory.mktemp('tran'))
    done = run_together(planned)
    return {name: (done[name], folder) for name, (_, folder, _) in planned.items()}


def thd_of(runs, name):
    return printed_figures(runs[name][0])['thd_db']


# HAND CALCULATION

@pytest.mark.parametrize('case', list(HAND))
def test_thd_matches_hand_calculation(runs, case):
    assert thd_of(runs, case) == pytest.approx(closed_form_db(**HAND[case]), abs=0.1)


def test_second_and_third_weigh_alike():
    second, third = harmonics(**HAND['second_and_third'])[1:]
    assert second == pytest.approx(third)


def test_rail_check_covers_the_stand_ins(runs):
    for case, nets in (('third', 2), ('settled', 5)):
        log = (runs[case][1] / 'ngspice.out').read_text()
        assert f'rail check: {nets} nets of xdut' in log
        assert 'leaves the rails' not in log


# SECOND ANALYSIS

def test_thd_agrees_with_ngspice_fourier(runs):
    folder = runs['second_and_third'][1]
    percent = [float(x) for x in FOURIER_THD.findall((folder / 'ngspice.out').read_text())]
    assert len(percent) == 1
    fourier_db = 20 * math.log10(percent[0] / 100)
    printed = thd_of(runs, 'second_and_third')
    print(f'thd_db {printed:.3f} dB, ngspice fourier {fourier_db:.3f} dB')
    assert printed == pytest.approx(fourier_db, abs=1.0)


# LIMIT

def test_edge_cases_lie_either_side_of_the_limit(runs):
    for case, target in EDGE.items():
        assert closed_form_db(a3=cubic_for(target)) == pytest.approx(target, abs=1e-9)
    assert thd_of(runs, 'past') > LIMIT_DB > thd_of(runs, 'inside')


# SETTLING

def test_settled_start_is_left_out(runs):
    assert thd_of(runs, 'settled') == pytest.approx(closed_form_db(**SETTLING['settled']),
                                                    abs=0.1)


@pytest.mark.parametrize('case', ['lasting', 'settled_from_zero'])
def test_transient_in_the_window_reads_worse(runs, case):
    assert thd_of(runs, case) > closed_form_db(**SETTLING['settled']) + 3


# BAD INPUT

@pytest.mark.parametrize('case', list(BAD_DECKS) + list(BAD_NETLISTS))
def test_bad_input_fails(runs, case):
    message = BAD_DECKS[case][2] if case in BAD_DECKS else BAD_NETLISTS[case][1]
    assert_fails(runs[case][0], message)
