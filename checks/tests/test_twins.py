import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from checks import twins

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / 'tests' / 'cases' / 'twins'
NGSPICE = shutil.which('ngspice') or '/usr/local/bin/ngspice'
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def case(name):
    return (CASES / name).read_text()


def header(res='nom'):
    folder = twins.default_models_dir()
    files = ['parameters_fet_tt.spice', f'parameters_res_{res}.spice', 'parameters_cap_nom.spice',
             'models_global.spice', 'models_resistors.spice', 'models_capacitors.spice']
    return '\n'.join(
        ['.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1']
        + [f'.include {folder / name}' for name in files]
        + ['.option num_threads=1'])


def run_ngspice(deck, includes):
    with tempfile.TemporaryDirectory() as folder:
        for name, text in includes.items():
            Path(folder, name).write_text(text)
        Path(folder, 'deck.cir').write_text(deck)
        done = subprocess.run([NGSPICE, '-b', 'deck.cir'], cwd=folder,
                              capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name: float(value)
              for name, value in re.findall(r'^(\w+) = (\S+)\s*$', done.stdout, re.M)}
    assert values, done.stdout + done.stderr
    return values


def noise_deck(temp):
    return f"""twin noise of one unit and a parallel pair
{header()}
.temp {temp}
* DUT
.include unit.spice
.include pair.spice
Xpair b 0 0 pair
* SOURCES
I1 0 a dc 0 ac 1
I2 0 b dc 0 ac 1
* ANALYSIS
.control
set numdgt=8
noise v(a) I1 dec 1 1k 1k
let unit_noise = onoise_spectrum
print unit_noise
noise v(b) I2 dec 1 1k 1k
let pair_noise = onoise_spectrum
print pair_noise
.endc
.end
"""


def resistance_deck(temp):
    return f"""twin resistance of one unit and a parallel pair
{header()}
.temp {temp}
* DUT
.include unit.spice
.include pair.spice
Xpair b 0 0 pair
* SOURCES
V1 a 0 dc 1m
V2 b 0 dc 1m
* ANALYSIS
.control
set numdgt=8
op
let unit_res = -1m/i(V1)
let pair_res = -1m/i(V2)
print unit_res pair_res
.endc
.end
"""


def cases_with_twins(temp):
    return {name: twins.add_twins(case(name), temp, 'nom') for name in ('unit.spice', 'pair.spice')}


def cases_without_twins():
    return {name: case(name) for name in ('unit.spice', 'pair.spice')}


# SIMULATION

def test_noise_with_twins_is_thermal_noise_of_whole_unit():
    temp = 27.0
    unit = twins.unit_values(1.41, 5, 'nom', temp)
    expected = math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * unit.total_at_temp)

    with_twins = run_ngspice(noise_deck(temp), cases_with_twins(temp))
    without_twins = run_ngspice(noise_deck(temp), cases_without_twins())

    assert with_twins['unit_noise'] == pytest.approx(expected, rel=0.02)
    assert with_twins['pair_noise'] == pytest.approx(expected / math.sqrt(2), rel=0.02)
    assert without_twins['unit_noise'] < 0.5 * expected
    assert without_twins['pair_noise'] < 0.5 * expected / math.sqrt(2)


@pytest.mark.parametrize('temp', [-40.0, 85.0])
def test_resistance_with_twins_follows_model_tc(temp):
    unit = twins.unit_values(1.41, 5, 'nom', temp)
    expected = unit.total_at_temp

    with_twins = run_ngspice(resistance_deck(temp), cases_with_twins(temp))
    without_twins = run_ngspice(resistance_deck(temp), cases_without_twins())

    assert with_twins['unit_res'] == pytest.approx(expected, rel=0.01)
    assert with_twins['pair_res'] == pytest.approx(expected / 2, rel=0.01)

    # the kit alone keeps only the heads' tc
    assert without_twins['unit_res'] == pytest.approx(unit.body + unit.heads_at_temp, rel=1e-3)
    assert abs(without_twins['unit_res'] / expected - 1) > 0.05


def test_command_line_output_runs(tmp_path):
    output = tmp_path / 'unit_twins.spice'
    done = subprocess.run(
        [sys.executable, '-m', 'checks.twins', str(CASES / 'unit.spice'), str(output),
         '--temp', '85', '--res', 'nom'],
        cwd=REPO, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == twins.add_twins(case('unit.spice'), 85.0, 'nom')


@pytest.mark.xfail(strict=True, reason='listed miss maeladdertile:twins_head_tc: the temperature '
                   'twin scales the heads by the body factor on top of their own coefficient')
@pytest.mark.parametrize('res, temp', [('high', 85.0), ('low', -40.0)])
def test_twinned_unit_keeps_the_heads_own_tc(res, temp):
    unit = twins.unit_values(5.73, 5, res, temp)
    assert unit.twinned_at_temp == pytest.approx(unit.total_at_temp, rel=1e-3)

# KIT VALUES

def test_kit_values_follow_res_corner():
    nominal = twins.unit_values(1.41, 5, 'nom', 25.0)
    low = twins.unit_values(1.41, 5, 'low', 25.0)
    high = twins.unit_values(1.41, 5, 'high', 25.0)

    # body tc1 is -1.47e-3 - 5e-7 * sheet value, sheets 2000, 1700, 2300
    assert nominal.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2000)
    assert low.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 1700)
    assert high.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    assert nominal.tc2 == pytest.approx(2.7e-6)
    assert (nominal.head_model.tc1, nominal.head_model.tc2) == pytest.approx((-4.3e-4, -1.3e-5))
    assert nominal.body_model.tnom == nominal.head_model.tnom == 25.0
    assert nominal.body_factor == pytest.approx(1.0)
    assert low.body / nominal.body == pytest.approx(1700 / 2000)
    assert high.body / nominal.body == pytest.approx(2300 / 2000)
    assert nominal.body == pytest.approx(2000 * (5 - 0.0592) / (1.41 - 0.056))


# PASS-THROUGH AND FAILURES

def test_netlist_without_xhigh_passes_unchanged(tmp_path):
    source = CASES / 'plain.spice'
    output = tmp_path / 'plain_twins.spice'
    done = subprocess.run(
        [sys.executable, '-m', 'checks.twins', str(source), str(output), '--temp', '85', '--res', 'high'],
        cwd=REPO, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes() == source.read_bytes()


@pytest.mark.parametrize('name, reason', [
    ('garbled_no_l.spice', 'l is missing'),
    ('garbled_value.spice', 'w=1.4x1'),
    ('garbled_nodes.spice', 'expected 3 nodes'),
])
def test_garbled_instance_fails(tmp_path, name, reason):
    with pytest.raises(twins.TwinError, match=reason):
        twins.add_twins(case(name), 27.0, 'nom')

    output = tmp_path / 'out.spice'
    done = subprocess.run(
        [sys.executable, '-m', 'checks.twins', str(CASES / name), str(output), '--temp', '27', '--res', 'nom'],
        cwd=REPO, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    message = done.stderr.strip()
    assert '\n' not in message
    assert 'line 2' in message and reason in message
    assert not output.exists()


def kit_copy(folder, drop=None, replace=None):
    source = twins.default_models_dir()
    for name in ('parameters_fet_tt.spice', 'parameters_res_nom.spice', 'models_global.spice'):
        shutil.copy(source / name, folder / name)
    lines = (source / 'models_resistors.spice').read_text().splitlines(keepends=True)
    kept = [line for line in lines if not (drop and line.lower().startswith(drop))]
    text = ''.join(kept)
    if replace:
        text = text.replace(*replace)
    (folder / 'models_resistors.spice').write_text(text)
    return folder


def test_missing_model_file_fails(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / 'models_resistors.spice').unlink()
    with pytest.raises(twins.TwinError, match='models_resistors.spice'):
        twins.add_twins(case('unit.spice'), 27.0, 'nom', folder)

    done = subprocess.run(
        [sys.executable, '-m', 'checks.twins', str(CASES / 'unit.spice'), str(tmp_path / 'out.spice'),
         '--temp', '27', '--res', 'nom', '--models', str(tmp_path / 'absent')],
        cwd=REPO, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert '\n' not in done.stderr.strip()


def test_missing_body_model_fails(tmp_path):
    folder = kit_copy(tmp_path, '.model resbody')
    with pytest.raises(twins.TwinError, match='resbody'):
        twins.add_twins(case('unit.spice'), 27.0, 'nom', folder)


def test_missing_sheet_value_fails(tmp_path):
    folder = kit_copy(tmp_path)
    text = (folder / 'parameters_res_nom.spice').read_text()
    (folder / 'parameters_res_nom.spice').write_text(
        text.replace('sw_sky130_fd_pr__res_xhigh_po_rs', 'sw_renamed_rs'))
    with pytest.raises(twins.TwinError, match='sw_sky130_fd_pr__res_xhigh_po_rs'):
        twins.add_twins(case('unit.spice'), 27.0, 'nom', folder)


def test_copied_kit_gives_same_values(tmp_path):
    folder = kit_copy(tmp_path)
    assert twins.unit_values(1.41, 5, 'nom', 85.0, folder) == twins.unit_values(1.41, 5, 'nom', 85.0)


def test_tc_is_read_from_kit(tmp_path):
    folder = kit_copy(tmp_path, replace=('tc2 = 2.7e-6', 'tc2 = 5.4e-6'))
    assert twins.unit_values(1.41, 5, 'nom', 85.0, folder).tc2 == pytest.approx(5.4e-6)


# PARSER

@pytest.mark.parametrize('width', ['1.41', '1.41u', '1.41U', '1.41e-06', '1.41E-6', '1410n', '{1.41}'])
def test_width_forms(width):
    instance = twins.parse_instance(f'XR1 a b 0 sky130_fd_pr__res_xhigh_po w={width} l=5\n')
    assert instance.w == pytest.approx(1.41)
    assert instance.l == pytest.approx(5.0)


def test_upper_case_and_spaced_parameters():
    instance = twins.parse_instance('XRZA OUTP CMS VSS SKY130_FD_PR__RES_XHIGH_PO W = 0.69 L= 30\n')
    assert (instance.name, instance.nodes) == ('XRZA', ('OUTP', 'CMS', 'VSS'))
    assert (instance.w, instance.l) == (0.69, 30.0)


def test_continuation_lines_with_comments_between():
    text = ('X0 in out sub\n'
            '+ sky130_fd_pr__res_xhigh_po\n'
            '* width then length\n'
            '+ w=2.85 ; from layout\n'
            '\n'
            '+ l=5e-6\n'
            'R1 out 0 1k\n')
    instance = twins.parse_instance(text)
    assert instance.nodes == ('in', 'out', 'sub')
    assert (instance.w, instance.l) == (2.85, pytest.approx(5.0))


@pytest.mark.parametrize('params, count', [
    ('', 1.0),
    ('m=4', 4.0),
    ('M=3', 3.0),
    ('mult=1', 1.0),
    ('mult=2 m=2', 2.0),
])
def test_parallel_count(params, count):
    instance = twins.parse_instance(f'XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5 {params}\n')
    assert instance.count == count


def test_mult_without_matching_m_fails():
    # ngspice treats the kit's mult as a mismatch parameter only
    with pytest.raises(twins.TwinError, match='mult=2'):
        twins.parse_instance('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5 mult=2\n')
    with pytest.raises(twins.TwinError, match='mult=2'):
        twins.parse_instance('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5 mult=2 m=3\n')


def test_fixed_width_wrapper_takes_width_from_name():
    instance = twins.parse_instance('XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=12\n')
    assert (instance.w, instance.l) == (0.69, 12.0)


@pytest.mark.parametrize('line, reason', [
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po l=5', 'w is missing'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=wres l=5', 'w=wres'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5x', 'unknown unit'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5 nf=2', 'unexpected parameter nf'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w 1.41 l=5', 'not the last word'),
    ('XR1 a b 0 c sky130_fd_pr__res_xhigh_po w=1.41 l=5', 'expected 3 nodes'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5 l=6', 'given twice'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5 m=two', 'm=two'),
    ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=0 l=5', 'not positive'),
])
def test_garbled_lines(line, reason):
    with pytest.raises(twins.TwinError, match=reason):
        twins.parse_instance(line + '\n')


def test_twins_follow_instance_inside_subckt():
    text = ('.subckt cell p n vss\n'
            'XRZA p n vss sky130_fd_pr__res_xhigh_po w=2.85\n'
            '+ l=5 m=2\n'
            '.ends cell\n')
    result = twins.add_twins(text, 85.0, 'nom').splitlines()
    unit = twins.unit_values(2.85, 5, 'nom', 85.0)

    assert result[0] == '.subckt cell p n vss'
    assert result[1] == 'XRZA twin_XRZA_r0 n vss sky130_fd_pr__res_xhigh_po w=2.85'
    assert result[2] == '+ l=5 m=2'
    assert result[-1] == '.ends cell'
    elements = {line.split()[0]: line.split() for line in result[3:-1] if not line.startswith('*')}
    assert elements['Vtwin_XRZA'] == ['Vtwin_XRZA', 'p', 'twin_XRZA_r0', '0']
    assert elements['Ftwin_XRZA'][:4] == ['Ftwin_XRZA', 'p', 'n', 'Vtwin_XRZA']
    assert float(elements['Ftwin_XRZA'][4]) == pytest.approx(1 / unit.body_factor - 1)
    assert float(elements['Rtwin_XRZA'][3]) == pytest.approx(unit.noise_twin / 2)
    assert elements['Gtwin_XRZA'][1:5] == ['p', 'n', 'p', 'n']
    assert float(elements['Gtwin_XRZA'][5]) == pytest.approx(-2 / unit.noise_twin)


def test_generated_names_avoid_existing_names():
    text = ('XR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5\n'
            'Vtwin_XR1 twin_XR1_r0 0 1\n')
    result = twins.add_twins(text, 27.0, 'nom')
    names = [line.split()[0].lower() for line in result.splitlines() if not line.startswith('*')]
    assert len(names) == len(set(names))
    assert 'vtwin_xr1_2' in names
    assert result.splitlines()[0].split()[1] == 'twin_XR1_r0_2'
