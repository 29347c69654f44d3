import json
import math
import re
import shutil
import subprocess

import pytest

from checks.tests.test_bench import BENCHES, REPO, printed_figures
from checks.tests.test_tool_rows import TOOL, rows, within

DRAW = REPO / 'tests' / 'cases' / 'draw'
CELLS = ['miller_ota', 'gm_bias', 'trim_switch']
PLAIN_DECK = DRAW / 'vg_cm_plain.sp'

# case, the bench of the row that catches it, and that row
CASES = {
    'one_switch_wrong_bit': ('ac', 'f3db_vs_tool'),
    'r6_plus_two': ('ac', 'f3db_vs_tool'),
    'c4_output_swapped': ('ac', 'vg_cm'),
    'c5_groups_swapped': ('bits', 'f3db_bits_vs_tool'),
}
CLEAN_ROWS = {'ac': ['f3db_vs_tool', 'vg_cm'], 'bits': ['f3db_bits_vs_tool']}
PLAIN_TOLERANCE_DB = 0.01


def project_copy(folder, patch=None):
    """The committed cells of bw3_lpf in a folder, a case's patch applied, and the netlist
    that the bench reads."""
    (folder / 'cells').mkdir(parents=True)
    for name in ['bw3_lpf.spice', 'bw3_lpf.units.json'] + [f'{cell}.spice' for cell in CELLS]:
        shutil.copy(REPO / 'cells' / name, folder / 'cells' / name)
    if patch is not None:
        done = subprocess.run(['git', 'apply', str(patch)], cwd=folder, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stderr
    table = folder / 'cells' / 'bw3_lpf.units.json'
    if table.read_text() != (REPO / 'cells' / 'bw3_lpf.units.json').read_text():
        done = subprocess.run([str(TOOL), 'netlist', str(table), '--out',
                               str(folder / 'cells' / 'bw3_lpf.spice')],
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stderr
    netlist = folder / 'cells.spice'
    netlist.write_text(''.join((folder / 'cells' / f'{cell}.spice').read_text()
                               for cell in CELLS + ['bw3_lpf']))
    return netlist


def bench_deck(folder, bench):
    """The bench deck with its trim table taken from the copy."""
    text = (BENCHES / f'{bench}.sp').read_text()
    line = '* trim: cells/bw3_lpf.units.json'
    assert text.count(line) == 1
    deck = folder / f'{bench}.sp'
    deck.write_text(text.replace(line, f"* trim: {folder / 'cells' / 'bw3_lpf.units.json'}"))
    return deck


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together, kit_header):
    assert TOOL.is_file(), f'{TOOL} not found, run make synth'
    root = tmp_path_factory.mktemp('draw')
    planned = {}
    for case, (bench, _) in CASES.items():
        folder = root / case
        netlist = project_copy(folder, DRAW / f'{case}.patch')
        planned[case] = (bench_deck(folder, bench), folder / 'run',
                         dict(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(kit_header)))
    netlist = project_copy(root / 'clean')
    for bench in CLEAN_ROWS:
        planned[f'clean-{bench}'] = (bench_deck(root / 'clean', bench), root / 'clean' / bench,
                                     dict(SIGNOFF_NETLIST=str(netlist),
                                          SIGNOFF_HEADER=str(kit_header)))
    done = run_together(planned)
    return {name: (done[name], folder, variables['SIGNOFF_NETLIST'])
            for name, (_, folder, variables) in planned.items()}


def test_every_patch_says_it_is_a_test_bug():
    patches = sorted(path.stem for path in DRAW.glob('*.patch'))
    assert patches == sorted(CASES)
    for case in CASES:
        assert (DRAW / f'{case}.patch').read_text().startswith('Deliberate test bug:')


INPUT_CAPACITANCE = pytest.mark.xfail(strict=True, reason=(
    'listed miss maeladdertile:ota_input_capacitance: the input pairs\' gate capacitance '
    'lifts f3db above the tool\'s ideal-amplifier prediction by more than 1%'))
CLEAN_CASES = [pytest.param(bench, name, marks=INPUT_CAPACITANCE if 'bits' in name else ())
               for bench, names in CLEAN_ROWS.items() for name in names]
DRAW_CASES = [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=(
                  'listed miss maeladdertile:draw_r6_plus_two: the committed filter reads '
                  '+0.98% against the tool, so R6 two units long lands at -0.73%, within 1%')))
              if case == 'r6_plus_two' else case for case in CASES]


@pytest.mark.parametrize('bench,name', CLEAN_CASES)
def test_committed_filter_meets_the_rows(runs, bench, name):
    got = printed_figures(runs[f'clean-{bench}'][0])
    row = rows()[name]
    value = got[row['figure'].split('.', 1)[1]]
    assert within(row, value), f'{name}: {value}'


@pytest.mark.parametrize('case', DRAW_CASES)
def test_case_fails_its_row(runs, case):
    bench, name = CASES[case]
    row = rows()[name]
    assert row['figure'].split('.', 1)[0] == bench
    value = printed_figures(runs[case][0])[row['figure'].split('.', 1)[1]]
    print(f'\n{case}: {name} = {value:.4g} {row["unit"]}')
    assert not within(row, value), f'{case} passes {name} at {value}'


# SECOND SIMULATION OF vg_cm

PASS_BAND_HZ = 100e3


def plain_deck(folder, netlist, header, low, high):
    table = json.loads((REPO / 'cells' / 'bw3_lpf.units.json').read_text())
    code = table['default_code']
    bits = ' '.join(f'trim_b{b}={code >> b & 1}' for b in range(table['trim_bits']))
    text = PLAIN_DECK.read_text()
    for key, value in (('HEADER', str(header)), ('NETLIST', str(netlist)), ('BITS', bits),
                       ('LOW', f'{low:.9g}'), ('HIGH', f'{high:.9g}')):
        assert '{' + key + '}' in text
        text = text.replace('{' + key + '}', value)
    deck = folder / 'vg_cm_plain.sp'
    deck.write_text(text)
    return deck


@pytest.fixture(scope='module')
def plain_run(runs, kit_header):
    """vg_cm of each integrator in dB from the plain deck, at the bench's frequency and in the
    pass band, on the bench's own netlist with its resistor twins; the kit's resistor model
    alone reads 0.12 dB higher here. One run gives both frequencies."""
    done, folder, _ = runs['c4_output_swapped']
    bench_hz = printed_figures(done)['vg_cm_hz']
    low, high = sorted([bench_hz, PASS_BAND_HZ])
    deck = plain_deck(folder, folder / 'cells_twins.spice', kit_header, low, high)
    plain = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, capture_output=True,
                           text=True, timeout=300)
    assert plain.returncode == 0, plain.stderr
    printed = dict(re.findall(r'^(\w+) = (\S+)$', plain.stdout, re.M))
    assert float(printed['points']) == 3, plain.stdout
    found = {}
    for end, hz in (('low', low), ('high', high)):
        assert float(printed[f'hz_{end}']) == pytest.approx(hz, rel=1e-6), plain.stdout
        found[hz] = {k: 20 * math.log10(float(printed[f'cm_per_volt_{end}_{k}']))
                     for k in (1, 2, 3)}
    return {'bench': found[bench_hz], 'pass_band': found[PASS_BAND_HZ]}


def test_plain_deck_gives_the_same_vg_cm(runs, plain_run):
    got = printed_figures(runs['c4_output_swapped'][0])
    plain_db = plain_run['bench']
    print(f"\nc4_output_swapped at {got['vg_cm_hz']:.4g} Hz: bench {got['vg_cm_db']:.3f} dB at "
          f"integrator {got['vg_cm_int']:g}, plain deck {plain_db}")
    assert max(plain_db, key=plain_db.get) == got['vg_cm_int']
    assert plain_db[int(got['vg_cm_int'])] == pytest.approx(got['vg_cm_db'],
                                                           abs=PLAIN_TOLERANCE_DB)


def test_swapped_c4_is_near_mismatch_at_100k(plain_run):
    # in the pass band the case reads about as high as the mismatch samples do
    plain_db = plain_run['pass_band']
    print(f'\nc4_output_swapped at 100 kHz, plain deck {plain_db}')
    assert max(plain_db, key=plain_db.get) == 1
    assert -50 < plain_db[1] < -40
