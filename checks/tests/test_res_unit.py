import tomllib

import pytest

from checks.tests.test_bench import REPO, printed_figures, run_bench

SYNTH_CASES = REPO / 'tests' / 'cases' / 'synth'
FILTER = REPO / 'filters' / 'bw3_lpf.toml'


@pytest.fixture(scope='module')
def measured(tmp_path_factory, kit_header):
    done = run_bench(SYNTH_CASES / 'res_unit.sp', tmp_path_factory.mktemp('res_unit'),
                     SIGNOFF_HEADER=str(kit_header),
                     SIGNOFF_NETLIST=str(SYNTH_CASES / 'res_unit.spice'))
    return printed_figures(done)


def test_filter_file_has_the_measured_unit(measured):
    unit = tomllib.loads(FILTER.read_text())['units']['resistor']
    assert (unit['w_um'], unit['l_um']) == (5.73, 5.0), 'res_unit.spice draws another unit'
    assert unit['ohm'] == pytest.approx(measured['unit_ohm'], rel=0.005)
    assert unit['c_farad'] == pytest.approx(measured['unit_c_ff'] * 1e-15, rel=0.10)
