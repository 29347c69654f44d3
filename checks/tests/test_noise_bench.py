import json
import math
import tomllib

import numpy as np
import pytest

from checks.tests.test_bench import (BENCHES, CASES, HEADER, REPO, assert_fails, knob_copy,
                                     printed_figures, run_bench)

DECK = BENCHES / 'noise.sp'
TABLE = REPO / 'cells' / 'bw3_lpf.units.json'
NETLIST = REPO / 'cells' / 'bw3_lpf.spice'
IDEAL_CELLS = CASES / 'noise_ideal_cells.spice'
RC = CASES / 'noise_rc.spice'

# UNIT VALUES AT TT, 27 C
RUNIT = 1784.98  # with twins
CUNIT = 206.045e-15
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# BENCH VALUES (benches/noise.sp)
BAND = (10e3, 1e6)
LIMIT_UVRMS = next(row['max'] for row in tomllib.loads(
    (REPO / 'signoff' / 'bw3_lpf.limits.toml').read_text())['spec'] if row['name'] == 'noise')

FILTER_TOLERANCE = 0.05
RC_TOLERANCE = 0.01
RC_POLE = 300e3
RC_CASES = {'over': 1.01 * LIMIT_UVRMS, 'under': 0.99 * LIMIT_UVRMS}


# HAND CALCULATION
# Ideal amplifiers: infinite gain holds each pair of inputs together, and the outputs sit
# symmetrically about VCM. Nodes that no amplifier holds are ideal sources at AC ground.

def ideal_leapfrog(table):
    """Resistors (name, ohms, from, to), capacitors (farads, a, b) and amplifiers
    (inp, inn, outp, outn) of the filter at its default code, wired as bw3_lpf.spice."""
    outputs = {'in': ('inp', 'inn')}
    for i, integrator in enumerate(table['integrators'], 1):
        last = i == len(table['integrators'])
        outputs[integrator['name']] = ('outp', 'outn') if last else (f'op{i}', f'on{i}')
    code = table['default_code']
    resistors, capacitors, amplifiers = [], [], []
    for i, integrator in enumerate(table['integrators'], 1):
        grounds = (f'gp{i}', f'gn{i}')
        out = outputs[integrator['name']]
        for spec in integrator['inputs']:
            units = spec['series'] + 0.5 * spec['halves']
            source = outputs[spec['from']]
            if spec['wiring'] == 'crossed':
                source = source[::-1]
            for side, start, end in zip('PN', source, grounds):
                resistors.append((spec['name'] + side, units * RUNIT, start, end))
        # trim switches and unit capacitance to substrate left out
        units = integrator['cap_fixed'] + sum(
            count for bit, count in enumerate(integrator['cap_groups']) if code >> bit & 1)
        capacitors += [(units * CUNIT, ground, end) for ground, end in zip(grounds, out)]
        amplifiers.append((grounds[1], grounds[0]) + out)
    return resistors, capacitors, amplifiers


def transimpedances(f, resistors, capacitors, amplifiers, output=('outp', 'outn')):
    """Differential output per ampere of each resistor's noise current, one column per
    resistor and one row per frequency."""
    nodes = sorted({node for amplifier in amplifiers for node in amplifier})
    index = {node: k for k, node in enumerate(nodes)}
    inputs = {node for amplifier in amplifiers for node in amplifier[:2]}
    s = 2j * np.pi * np.asarray(f, dtype=float)
    matrix = np.zeros((len(s), len(nodes), len(nodes)), dtype=complex)

    def connect(a, b, admittance):
        for here, there in ((a, b), (b, a)):
            if here in inputs:
                matrix[:, index[here], index[here]] += admittance
                if there in index:
                    matrix[:, index[here], index[there]] -= admittance

    for _, ohms, a, b in resistors:
        connect(a, b, 1 / ohms)
    for farads, a, b in capacitors:
        connect(a, b, s * farads)
    # the output rows take the amplifier's constraints in place of the output currents
    for inp, inn, outp, outn in amplifiers:
        matrix[:, index[outp], :] = 0
        matrix[:, index[outp], index[outp]] = matrix[:, index[outp], index[outn]] = 1
        matrix[:, index[outn], :] = 0
        matrix[:, index[outn], index[inp]] = 1
        matrix[:, index[outn], index[inn]] = -1

    # each noise current flows from one end of its resistor to the other
    injected = np.zeros((len(nodes), len(resistors)))
    for k, (_, _, a, b) in enumerate(resistors):
        if b in inputs:
            injected[index[b], k] += 1
        if a in inputs:
            injected[index[a], k] -= 1
    voltages = np.linalg.solve(matrix, np.broadcast_to(injected, (len(s),) + injected.shape))
    return voltages[:, index[output[0]], :] - voltages[:, index[output[1]], :]


def noise_contributions(resistors, capacitors, amplifiers, band=BAND, points=2001):
    """Output noise power in V^2 over the band from each resistor's 4kT/R."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    gain = np.abs(transimpedances(f, resistors, capacitors, amplifiers)) ** 2
    current = np.array([4 * BOLTZMANN * KELVIN / ohms for _, ohms, _, _ in resistors])
    power = np.trapezoid(gain * current, f, axis=0)
    return {name: float(value) for (name, _, _, _), value in zip(resistors, power)}


def uvrms(contributions):
    return math.sqrt(sum(contributions.values())) * 1e6


def one_pole_band(pole, band=BAND):
    """Integral of 1/(1+(f/pole)^2) over the band, in Hz."""
    return pole * (math.atan(band[1] / pole) - math.atan(band[0] / pole))


def rc_noise_uvrms(ohms, farads):
    pole = 1 / (2 * math.pi * ohms * farads)
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms * one_pole_band(pole)) * 1e6


def rc_values(target_uvrms, pole=RC_POLE):
    """RN and CN of noise_rc.spice that give the target noise with the given pole."""
    ohms = (target_uvrms * 1e-6) ** 2 / (4 * BOLTZMANN * KELVIN * one_pole_band(pole))
    return ohms, 1 / (2 * math.pi * ohms * pole)


def test_one_pole_integrator_matches_closed_form():
    r, rf, c = 50e3, 100e3, 2e-12
    resistors = [('RP', r, 'inp', 'gp'), ('RN', r, 'inn', 'gn'),
                 ('RFP', rf, 'outp', 'gp'), ('RFN', rf, 'outn', 'gn')]
    capacitors = [(c, 'gp', 'outp'), (c, 'gn', 'outn')]
    amplifiers = [('gn', 'gp', 'outp', 'outn')]
    got = math.sqrt(noise_contributions(resistors, capacitors, amplifiers)['RP'])
    pole = 1 / (2 * math.pi * rf * c)
    want = math.sqrt(4 * BOLTZMANN * KELVIN / r * rf ** 2 * one_pole_band(pole))
    assert got == pytest.approx(want, rel=0.005)


# IDEAL-AMPLIFIER FILTER

@pytest.fixture(scope='module')
def ideal_filter_run(tmp_path_factory, kit_header):
    folder = tmp_path_factory.mktemp('ideal')
    netlist = folder / 'bw3_lpf_ideal.spice'
    netlist.write_text(NETLIST.read_text() + '\n' + IDEAL_CELLS.read_text())
    return run_bench(DECK, folder / 'run', SIGNOFF_HEADER=str(kit_header),
                     SIGNOFF_NETLIST=str(netlist))


def test_ideal_filter_noise_matches_hand_calculation(ideal_filter_run):
    got = printed_figures(ideal_filter_run)['vn_out_uvrms']
    want = uvrms(noise_contributions(*ideal_leapfrog(json.loads(TABLE.read_text()))))
    print(f'\nideal-amplifier filter: bench {got:.2f} uVrms, hand {want:.2f} uVrms, '
          f'ratio {got / want:.4f}')
    assert got == pytest.approx(want, rel=FILTER_TOLERANCE)


# STAND-INS WITH A KNOWN NOISE

def rc_stand_in(folder, ohms, farads):
    return knob_copy(folder, RC, rnoise=ohms, cnoise=farads)


@pytest.fixture(scope='module')
def stand_in_runs(tmp_path_factory, run_together):
    root = tmp_path_factory.mktemp('noise')
    inputs = root / 'inputs'
    inputs.mkdir()
    jobs = {}
    for case, target in RC_CASES.items():
        netlist = rc_stand_in(inputs, *rc_values(target))
        jobs[case] = (DECK, root / case, {'SIGNOFF_NETLIST': str(netlist)})
    jobs['no_netlist'] = (DECK, root / 'no_netlist',
                          {'SIGNOFF_NETLIST': str(inputs / 'none.spice')})
    jobs['no_solution'] = (DECK, root / 'no_solution',
                           {'SIGNOFF_NETLIST': str(CASES / 'bw3_lpf_no_solution.spice')})
    for _, _, variables in jobs.values():
        variables['SIGNOFF_HEADER'] = str(HEADER)
    return run_together(jobs)


@pytest.mark.parametrize('case', list(RC_CASES))
def test_rc_noise_matches_closed_form(stand_in_runs, case):
    got = printed_figures(stand_in_runs[case])['vn_out_uvrms']
    want = rc_noise_uvrms(*rc_values(RC_CASES[case]))
    print(f'\nRC stand-in {case}: bench {got:.2f} uVrms, closed form {want:.2f} uVrms')
    assert got == pytest.approx(want, rel=RC_TOLERANCE)
    assert (got > LIMIT_UVRMS) == (case == 'over')


def test_missing_netlist_fails(stand_in_runs):
    assert_fails(stand_in_runs['no_netlist'], 'twins failed')


def test_stand_in_without_solution_fails(stand_in_runs):
    assert_fails(stand_in_runs['no_solution'], 'ngspice')
