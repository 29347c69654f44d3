import math
import re

import numpy as np
import pytest

from checks.tests.test_bench import (BENCHES, CASES, FIGURES as OTA_FIGURES, HEADER, IBIAS, MODEL,
                                     SUPPLY_CURRENT, TOLERANCE, VDD, assert_fails, assert_figure,
                                     assert_stand_in_figures, expected_dc, expected_loop,
                                     expected_startup, printed_figures)

# STAND-IN VALUES (tests/cases/bench/gm_bias_*.spice)
# Each output is a transconductance times VDD through its own RC filter, IBIAS1 first.
OUTPUTS = {  # (siemens, time constant)
    'ascending': [(4e-6, 8e-6), (5e-6, 2e-6), (6e-6, 3e-6), (7e-6, 4e-6)],
    'descending': [(7e-6, 4e-6), (6e-6, 3e-6), (5e-6, 2e-6), (1e-6, 40e-6)],
    'not_started': [(5e-6, 2e-6), (0.4e-6, 1e-6), (6e-6, 3e-6), (7e-6, 4e-6)],
}
IDEAL_OUTPUT = 10e-6  # every output of gm_bias_ideal.spice
DIVIDER = {'ascending': (88e3, 92e3), 'descending': (93e3, 87e3), 'not_started': (90e3, 90e3),
           'ideal': (90e3, 90e3)}
OWN_CURRENT = {'ascending': 25e-6, 'descending': 15e-6, 'not_started': 20e-6, 'ideal': 35e-6}

# BENCH VALUES (benches/bias_startup.sp and the start-up rail checks)
RAMP = 10e-6
EARLY = 20e-6
LATE = 60e-6
STARTED = 1e-6
RAIL_MARGIN = 0.2

UNITS = dict(TOLERANCE, pct=('abs', 0.1), ma=('rel', 0.005))


# HAND CALCULATION

def filtered_supply(t, tau):
    """VDD's ramp from 0 through a first-order filter."""
    if t <= RAMP:
        return VDD / RAMP * (t - tau * (1 - math.exp(-t / tau)))
    return VDD - VDD / RAMP * tau * math.exp(-t / tau) * (math.exp(RAMP / tau) - 1)


def output_currents(stand_in):
    if stand_in == 'ideal':
        return [IDEAL_OUTPUT] * 4
    return [g * VDD for g, _ in OUTPUTS[stand_in]]


def startup_percent(g, tau):
    early, late = g * filtered_supply(EARLY, tau), g * filtered_supply(LATE, tau)
    return 100 * early / late if late > STARTED else 0.0


def bias_supply(stand_in):
    upper, lower = DIVIDER[stand_in]
    return sum(output_currents(stand_in)) + VDD / (upper + lower) + OWN_CURRENT[stand_in]


def expected_figures(deck, stand_in):
    if deck == 'bias_dc':
        upper, lower = DIVIDER[stand_in]
        return {
            'ibias_min_ua': min(output_currents(stand_in)) * 1e6,
            'ibias_max_ua': max(output_currents(stand_in)) * 1e6,
            'vcm_err_mv': abs(VDD * lower / (upper + lower) - VDD / 2) * 1e3,
            'idd_ua': bias_supply(stand_in) * 1e6,
        }
    if deck == 'bias_startup':
        return {'startup_pct': min(startup_percent(g, tau) for g, tau in OUTPUTS[stand_in])}
    # with exactly IBIAS on every output the OTA benches' own calculation holds
    assert IDEAL_OUTPUT == IBIAS
    if deck == 'ota_loop_bias':
        return expected_loop()
    if deck == 'ota_dc_bias':
        return dict(expected_dc(), block_idd_ma=(3 * SUPPLY_CURRENT + bias_supply(stand_in)) * 1e3)
    return expected_startup()


def test_stand_ins_put_the_extremes_at_both_ends():
    for stand_in, (least, greatest) in {'ascending': (0, 3), 'descending': (3, 0)}.items():
        currents = output_currents(stand_in)
        percents = [startup_percent(g, tau) for g, tau in OUTPUTS[stand_in]]
        assert (np.argmin(currents), np.argmax(currents)) == (least, greatest)
        assert np.argmin(percents) == least
        assert sorted(percents)[1] - sorted(percents)[0] > 10
        assert sorted(currents)[1] - sorted(currents)[0] > 1e-6


def test_stand_ins_straddle_the_start_threshold():
    # the slow output counts although it is under 1 uA at 20 us, and would not at 2 uA
    g, tau = OUTPUTS['descending'][3]
    assert g * filtered_supply(EARLY, tau) < STARTED < g * filtered_supply(LATE, tau) < 2 * STARTED
    # the small output has settled, so only the threshold gives it 0%
    g, tau = OUTPUTS['not_started'][1]
    assert STARTED / 2 < g * filtered_supply(LATE, tau) < STARTED
    assert filtered_supply(EARLY, tau) / filtered_supply(LATE, tau) > 0.99


# RUNS

FIGURES = {
    'bias_dc': ['ibias_min_ua', 'ibias_max_ua', 'vcm_err_mv', 'idd_ua'],
    'bias_startup': ['startup_pct'],
    'ota_loop_bias': OTA_FIGURES['ota_loop'],
    'ota_dc_bias': OTA_FIGURES['ota_dc'] + ['block_idd_ma'],
    'ota_startup_bias': OTA_FIGURES['ota_startup'],
}
STAND_INS = {
    'bias_dc': ['ascending', 'descending'],
    'bias_startup': ['ascending', 'descending', 'not_started'],
    'ota_loop_bias': ['ideal'],
    'ota_dc_bias': ['ideal'],
    'ota_startup_bias': ['ideal'],
}
OTA_PROBES = [('outp', 'OUTP'), ('outn', 'OUTN'), ('xp', 'INP'), ('xn', 'INN')] + [
    (f'xdut.{net}', net) for net in ('tail', 'xp', 'xn', 'vcmfb', 'zp', 'zn', 'cms', 'ctail', 'cref',
                                     'pbias', 'kick', 'zg', 'rep', 'lref')]
BIAS_NETS = (['pg', 'nb', 'ra', 'rb1', 'rb2', 'rb3', 'rb4', 'kick']
             + [f'vt{i}' for i in range(1, 10)] + [f'vb{i}' for i in range(1, 10)])
BIAS_OUTPUTS = ['IBIAS1', 'IBIAS2', 'IBIAS3', 'ICOMP']
PROBES = {  # deck: cell: (probed node, net inside the stand-in)
    'ota_startup': {'miller_ota': OTA_PROBES},
    'ota_startup_bias': {'miller_ota': OTA_PROBES,
                         'gm_bias': ([('vcm', 'VCM')]
                                     + list(zip(['ib', 'ibb', 'ibc', 'ibd'], BIAS_OUTPUTS))
                                     + [(f'xbias.{net}', net) for net in BIAS_NETS])},
    'bias_startup': {'gm_bias': ([('vcm', 'VCM')]
                                 + list(zip(['o1', 'o2', 'o3', 'o4'], BIAS_OUTPUTS))
                                 + [(f'xdut.{net}', net) for net in BIAS_NETS])},
}
RAIL_STAND_IN = {'ota_startup': None, 'ota_startup_bias': 'ideal', 'bias_startup': 'ascending'}
RAIL_OFFSETS = {  # volts above VDD, or below VSS if negative, by place in the probe list
    'above': lambda i: 1.5 * RAIL_MARGIN,
    'below': lambda i: -1.5 * RAIL_MARGIN,
    'inside': lambda i: 0.75 * RAIL_MARGIN * (-1) ** i,
}


def stand_in_texts(deck, stand_in):
    texts = {}
    if deck.startswith('ota'):
        texts['miller_ota'] = MODEL.read_text()
    if stand_in:
        texts['gm_bias'] = (CASES / f'gm_bias_{stand_in}.spice').read_text()
    return texts


def drive_off_rails(deck, texts, offset):
    probes = [(cell, net) for cell, pairs in PROBES[deck].items() for _, net in pairs]
    for i, (cell, net) in enumerate(probes):
        level = f'v(VDD,VSS)+{offset(i):g}' if offset(i) > 0 else f'{offset(i):g}'
        texts[cell] = texts[cell].replace('.ends', f'BRAIL{i} {net} VSS v={level}\n.ends')
    return texts


def without_probed_nets(texts):
    cut = {cell: re.sub(r'\* PROBED NETS\n.*?(?=\.ends)', '', text, flags=re.S)
           for cell, text in texts.items()}
    assert cut != texts
    return cut


def jobs(root, kit_header):
    planned = {}

    def plan(deck, name, texts=None, netlist=None):
        folder = root / f'{deck}-{name}'
        folder.mkdir()
        if texts is not None:
            netlist = folder / 'stand_in.spice'
            netlist.write_text(''.join(texts.values()))
        # decks that place kit devices themselves get the kit's models
        uses_kit = 'sky130_fd_pr__' in (BENCHES / f'{deck}.sp').read_text()
        header = kit_header if uses_kit else HEADER
        variables = dict(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
        planned[f'{deck}-{name}'] = (BENCHES / f'{deck}.sp', folder / 'run', variables)

    for deck, stand_ins in STAND_INS.items():
        for stand_in in stand_ins:
            plan(deck, stand_in, stand_in_texts(deck, stand_in))
        plan(deck, 'wrong_ports', stand_in_texts(deck, 'wrong_ports'))
        plan(deck, 'no_netlist', netlist=root / 'none.spice')
    for deck, stand_in in RAIL_STAND_IN.items():
        for side, offset in RAIL_OFFSETS.items():
            plan(deck, side, drive_off_rails(deck, stand_in_texts(deck, stand_in), offset))
        plan(deck, 'unprobed', without_probed_nets(stand_in_texts(deck, stand_in)))
    return planned


@pytest.fixture(scope='module')
def runs(tmp_path_factory, kit_header, run_together):
    planned = jobs(tmp_path_factory.mktemp('bias'), kit_header)
    done = run_together(planned)
    return {name: (done[name], folder) for name, (_, folder, _) in planned.items()}


def run_log(folder):
    return (folder / 'ngspice.out').read_text()


# FIGURES AGAINST THE HAND CALCULATION

@pytest.mark.parametrize('deck', list(STAND_INS))
def test_every_declared_figure_is_checked(deck, runs):
    done = {stand_in: runs[f'{deck}-{stand_in}'][0] for stand_in in STAND_INS[deck]}
    assert_stand_in_figures(deck, FIGURES[deck], expected_figures, done)


@pytest.mark.parametrize('deck, stand_in, name', [
    (deck, stand_in, name) for deck, stand_ins in STAND_INS.items() for stand_in in stand_ins
    for name in FIGURES[deck]])
def test_figure_matches_hand_calculation(deck, stand_in, name, runs):
    got = printed_figures(runs[f'{deck}-{stand_in}'][0])[name]
    assert_figure(UNITS, f'{deck} on {stand_in}', name, got, expected_figures(deck, stand_in)[name])


# RAIL CHECKS OF THE START-UP BENCHES

@pytest.mark.parametrize('deck', list(PROBES))
def test_probed_nets_are_the_decks(deck):
    text = (BENCHES / f'{deck}.sp').read_text()
    listed = [line.split()[2:] for line in text.splitlines() if line.startswith('foreach node ')]
    assert len(listed) == 1
    expected = [probe for pairs in PROBES[deck].values() for probe, _ in pairs]
    assert sorted(listed[0]) == sorted(expected)


@pytest.mark.parametrize('deck, side', [(deck, side) for deck in PROBES
                                        for side in ('above', 'below')])
def test_net_outside_the_rails_fails(deck, side, runs):
    done, folder = runs[f'{deck}-{side}']
    assert_fails(done, 'leaves the rails')
    log = run_log(folder)
    for pairs in PROBES[deck].values():
        for probe, _ in pairs:
            assert f'error: v({probe}) leaves the rails' in log


@pytest.mark.parametrize('deck', list(PROBES))
def test_nets_near_the_rails_pass(deck, runs):
    printed_figures(runs[f'{deck}-inside'][0])


@pytest.mark.parametrize('deck', list(PROBES))
def test_missing_probed_net_fails(deck, runs):
    done, _ = runs[f'{deck}-unprobed']
    assert done.returncode != 0


# MISSING OR GARBLED NETLIST

@pytest.mark.parametrize('deck', list(STAND_INS))
def test_missing_netlist_fails(deck, runs):
    assert_fails(runs[f'{deck}-no_netlist'][0], 'twins failed')


@pytest.mark.parametrize('deck', list(STAND_INS))
def test_wrong_ports_fail(deck, runs):
    done, folder = runs[f'{deck}-wrong_ports']
    assert_fails(done, 'exited with 1')
    assert 'subcircuit type "gm_bias"' in run_log(folder)
