import os

import pytest

from checks.tests.test_bench import BENCHES, printed_figures
from checks.tests.test_draw_cases import project_copy
from checks.tests.test_startup_margin import FIXTURES, KIT_ROOT, SETTINGS

OPTION = '.option noopiter gminsteps=0'
FILTER_BENCHES = ['ac', 'bits', 'dc', 'noise', 'psrr', 'tran', 'trim']

# the DC bench's sample 16 at tt, where gmin stepping once settled on a false solution
OFFSET_LIMIT_MV = 50
IDD_RANGE_MA = (0.5, 1.5)


def header(folder):
    text = (FIXTURES / 'signoff_header_tt_sample_16.spice').read_text()
    root = os.environ.get('PDK_ROOT') or KIT_ROOT
    path = folder / 'header.spice'
    path.write_text(text.replace(KIT_ROOT, root))
    return path


@pytest.fixture(scope='module')
def runs(tmp_path_factory, run_together):
    root = tmp_path_factory.mktemp('op')
    netlist = project_copy(root / 'cells')
    init = root / 'init'
    init.mkdir()
    (init / '.spiceinit').write_text(SETTINGS.read_text())
    text = (BENCHES / 'dc.sp').read_text()
    assert text.count(OPTION) == 1
    decks = {'stepped': BENCHES / 'dc.sp', 'gmin': root / 'dc_gmin.sp'}
    decks['gmin'].write_text(text.replace(OPTION, ''))
    variables = dict(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header(root)),
                     SPICE_USERINIT_DIR=str(init))
    return run_together({name: (deck, root / name, variables) for name, deck in decks.items()})


def test_every_filter_bench_steps_its_sources():
    for bench in FILTER_BENCHES:
        text = (BENCHES / f'{bench}.sp').read_text()
        assert text.count(OPTION) == 1, bench
        assert '* rail check: xdut bw3_lpf vdd' in text, bench


@pytest.mark.xfail(strict=True, reason=(
    'listed miss maeladdertile:gmin_false_solution_case: with the third pass of miller_ota, '
    'gmin stepping finds the powered state of this sample too, so no false solution reaches '
    'the rail check'))
def test_gmin_stepping_stops_at_the_rail_check(runs):
    done = runs['gmin']
    assert done.returncode != 0
    assert 'leaves the rails' in done.stderr
    assert done.stdout == ''


def test_source_stepping_finds_the_powered_state(runs):
    figures = printed_figures(runs['stepped'])
    assert abs(figures['vos_out_mv']) < OFFSET_LIMIT_MV
    assert IDD_RANGE_MA[0] < figures['idd_ma'] < IDD_RANGE_MA[1]
