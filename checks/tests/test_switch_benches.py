import pytest

from checks.tests.test_bench import (BENCHES, CASES, HEADER, TOLERANCE, VDD, assert_fails,
                                     assert_figure, assert_stand_in_figures, printed_figures)

# STAND-IN VALUES (tests/cases/bench/trim_switch_*.spice)
RON_MIDDLE = 12e3  # with A at 0.9 V
RON_SLOPE = {'low_worse': -100e3, 'high_worse': 100e3}  # per volt on A
ROFF = {'low_worse': (1e9, 2.5e9), 'high_worse': (2.5e9, 1e9)}  # B below A, B above A

# BENCH VALUES (benches/switch_ron.sp and switch_leak.sp)
VCM = VDD / 2
STEP = 0.03
ITEST = 1e-6
SWING = 0.3

# KIT VALUES (sky130_fd_pr__cap_mim_m3_1 at tt)
MIM_AREA = 2e-15  # per square micron
MIM_GROWTH = 0.15  # microns on each drawn side
MIM_UNIT = MIM_AREA * (10 + MIM_GROWTH) ** 2

UNITS = dict(TOLERANCE, kohm=('rel', 0.005), ns=('rel', 0.005), pa=('rel', 0.005))


# HAND CALCULATION

def measured_ron(stand_in, a):
    return RON_MIDDLE + RON_SLOPE[stand_in] * (a - VCM)


def expected_figures(deck, stand_in):
    if deck == 'switch_ron':
        ron = max(measured_ron(stand_in, VCM - STEP), measured_ron(stand_in, VCM + STEP))
        return {'ron_kohm': ron / 1e3, 'rc_lsb_ns': ron * MIM_UNIT * 1e9}
    return {'leak_pa': SWING / min(ROFF[stand_in]) * 1e12}


def test_capacitor_unit_matches_kit_notes():
    assert MIM_UNIT == pytest.approx(206.0e-15, rel=1e-3)


def test_stand_ins_swap_the_worse_side():
    for stand_in, worse in (('low_worse', -STEP), ('high_worse', STEP)):
        assert measured_ron(stand_in, VCM + worse) > 1.5 * measured_ron(stand_in, VCM - worse)
    assert ROFF['low_worse'] == ROFF['high_worse'][::-1]
    assert max(ROFF['low_worse']) > 2 * min(ROFF['low_worse'])


# RUNS

FIGURES = {'switch_ron': ['ron_kohm', 'rc_lsb_ns'], 'switch_leak': ['leak_pa']}
STAND_INS = ['low_worse', 'high_worse']


@pytest.fixture(scope='module')
def runs(tmp_path_factory, kit_header, run_together):
    root = tmp_path_factory.mktemp('switch')
    planned = {}

    def plan(deck, name, netlist, header):
        # only switch_ron places a kit device, the capacitor unit
        if header is None:
            header = kit_header if deck == 'switch_ron' else HEADER
        variables = dict(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
        planned[f'{deck}-{name}'] = (BENCHES / f'{deck}.sp', root / f'{deck}-{name}', variables)

    for deck in FIGURES:
        for stand_in in STAND_INS + ['wrong_ports']:
            plan(deck, stand_in, CASES / f'trim_switch_{stand_in}.spice', None)
        plan(deck, 'no_netlist', root / 'none.spice', None)
    plan('switch_ron', 'no_kit', CASES / 'trim_switch_low_worse.spice', HEADER)
    done = run_together(planned)
    return {name: (done[name], folder) for name, (_, folder, _) in planned.items()}


# FIGURES AGAINST THE HAND CALCULATION

@pytest.mark.parametrize('deck', list(FIGURES))
def test_every_declared_figure_is_checked(deck, runs):
    done = {stand_in: runs[f'{deck}-{stand_in}'][0] for stand_in in STAND_INS}
    assert_stand_in_figures(deck, FIGURES[deck], expected_figures, done)


@pytest.mark.parametrize('deck, stand_in, name', [
    (deck, stand_in, name) for deck in FIGURES for stand_in in STAND_INS for name in FIGURES[deck]])
def test_figure_matches_hand_calculation(deck, stand_in, name, runs):
    got = printed_figures(runs[f'{deck}-{stand_in}'][0])[name]
    assert_figure(UNITS, f'{deck} on {stand_in}', name, got, expected_figures(deck, stand_in)[name])


# MISSING OR GARBLED INPUTS

@pytest.mark.parametrize('deck', list(FIGURES))
def test_missing_netlist_fails(deck, runs):
    assert_fails(runs[f'{deck}-no_netlist'][0], 'twins failed')


@pytest.mark.parametrize('deck', list(FIGURES))
def test_wrong_ports_fail(deck, runs):
    done, folder = runs[f'{deck}-wrong_ports']
    assert_fails(done, 'exited with 1')
    assert 'subcircuit type "trim_switch"' in (folder / 'ngspice.out').read_text()


def test_capacitor_unit_without_kit_fails(runs):
    done, folder = runs['switch_ron-no_kit']
    assert_fails(done, 'exited with 1')
    assert 'sky130_fd_pr__cap_mim_m3_1' in (folder / 'ngspice.out').read_text()
