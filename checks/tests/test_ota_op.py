"""The tracking zero's operating-point bench, benches/ota_op.sp."""
import re

import pytest

from checks.spice_text import instance, statements
from checks.tests.test_cmfb_reference import CELL, REPO, run_bench

BENCH = REPO / 'benches' / 'ota_op.sp'
COPIES = {'XCZ': 'XMZA', 'XCQ': 'XMLQ', 'XCF': 'XM5A'}


def size(text, name):
    """Model, w, l and m of the one four-terminal instance of that name."""
    found = [words for _, words in statements(text) if words[0] == name]
    if len(found) != 1:
        raise ValueError(f'{name}: {len(found)} lines')
    model, _, params = instance(found[0], 4)
    if not {'w', 'l', 'm'} <= params.keys():
        raise ValueError(f'{name}: no w, l and m')
    return model, params['w'], params['l'], params['m']


def copy_mismatches(bench, cell):
    return [f'{copy} is {size(bench, copy)}, {device} is {size(cell, device)}'
            for copy, device in COPIES.items() if size(bench, copy) != size(cell, device)]


def test_copies_have_the_schematic_sizes():
    assert copy_mismatches(BENCH.read_text(), CELL.read_text()) == []


def test_a_resized_device_is_found():
    cell = re.sub(r'^(XMZA .*) m=8$', r'\1 m=6', CELL.read_text(), flags=re.M)
    assert cell != CELL.read_text()
    assert [m.split()[0] for m in copy_mismatches(BENCH.read_text(), cell)] == ['XCZ']


def test_a_missing_device_fails():
    cell = re.sub(r'^XMLQ .*\n', '', CELL.read_text(), flags=re.M)
    with pytest.raises(ValueError, match='XMLQ: 0 lines'):
        copy_mismatches(BENCH.read_text(), cell)


def in_cell_deck():
    """The bench's DUT, read from the bench itself, with a control block that reads the
    cell's own devices, which only the schematic names, instead of the copies."""
    text = BENCH.read_text()
    dut = text[text.index('* DUT'):text.index('* COPIES')]
    return '* figures: gds_z vov_z gm5 vds_q vdsat_q i_l i_r\n' + dut + IN_CELL_CONTROL


IN_CELL_CONTROL = """.option noopiter gminsteps=0
.control
op
let gds_z = @m.xu.xmza.msky130_fd_pr__nfet_01v8[gds]
let vov_z = @m.xu.xmza.msky130_fd_pr__nfet_01v8[vgs]-@m.xu.xmza.msky130_fd_pr__nfet_01v8[vth]
let gm5 = @m.xu.xm5a.msky130_fd_pr__pfet_01v8[gm]
let vds_q = @m.xu.xmlq.msky130_fd_pr__pfet_01v8[vds]
let vdsat_q = @m.xu.xmlq.msky130_fd_pr__pfet_01v8[vdsat]
let i_l = @m.xu.xml.msky130_fd_pr__nfet_01v8[id]
let i_r = @m.xu.xmr.msky130_fd_pr__pfet_01v8[id]
echo "gds_z = $&gds_z"
echo "vov_z = $&vov_z"
echo "gm5 = $&gm5"
echo "vds_q = $&vds_q"
echo "vdsat_q = $&vdsat_q"
echo "i_l = $&i_l"
echo "i_r = $&i_r"
.endc
.end
"""


@pytest.fixture(scope='module')
def at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp('ota_op')
    (folder / 'bench').mkdir()
    (folder / 'cell').mkdir()
    deck = folder / 'in_cell.sp'
    deck.write_text(in_cell_deck())
    return run_bench(BENCH, CELL, folder / 'bench'), run_bench(deck, CELL, folder / 'cell')


def test_figures_agree_with_the_cells_own_devices(at_tt):
    # A second simulation at tt: the copies must read what the cell's own devices read.
    bench, cell = at_tt
    assert bench['rz_kohm'] == pytest.approx(1e-3 / cell['gds_z'], rel=0.01)
    assert bench['gm5_ms'] == pytest.approx(cell['gm5'] * 1e3, rel=0.01)
    assert bench['rz_gm5'] == pytest.approx(cell['gm5'] / cell['gds_z'], rel=0.02)
    assert bench['zero_vov_mv'] == pytest.approx(cell['vov_z'] * 1e3, abs=1.0)
    headroom = (abs(cell['vds_q']) - abs(cell['vdsat_q'])) * 1e3
    assert bench['zero_headroom_mv'] == pytest.approx(headroom, abs=2.0)


def test_bias_currents_agree_with_the_mirror_ratios(at_tt):
    # From the schematic's mirror ratios: the level shift gets 10 uA x XMLN/XMB x XMLQ/XMLP,
    # and the replica gets the sink XMRS (10 uA x XMRS/XMB) less the level shift's current.
    _, cell = at_tt
    text = CELL.read_text()
    units = {name: int(size(text, name)[3]) for name in ('XMB', 'XMLN', 'XMRS', 'XMLP', 'XMLQ')}
    level = 10e-6 * units['XMLN'] / units['XMB'] * units['XMLQ'] / units['XMLP']
    replica = 10e-6 * units['XMRS'] / units['XMB'] - level
    assert abs(cell['i_l']) == pytest.approx(level, rel=0.1)
    assert abs(cell['i_r']) == pytest.approx(replica, rel=0.1)


def test_a_cell_without_the_tracking_zero_stops_the_bench(tmp_path):
    # The second pass's compensation, a res_xhigh_po in series with each Miller capacitor,
    # has no net zg or lref, so the bench has nothing to read and must fail.
    text = re.sub(r'^X(MZ|MR|ML)\S* .*\n', '', CELL.read_text(), flags=re.M)
    text = text.replace('* CMFB\n', 'XRZA xp zp VSS sky130_fd_pr__res_xhigh_po w=2.85 l=3.4\n'
                        'XRZB xn zn VSS sky130_fd_pr__res_xhigh_po w=2.85 l=3.4\n* CMFB\n')
    assert not re.search(r'^X\S* .*\bzg\b', text, re.M) and 'XRZA' in text
    broken = tmp_path / 'miller_ota.spice'
    broken.write_text(text)
    (tmp_path / 'run').mkdir()
    with pytest.raises(AssertionError):
        run_bench(BENCH, broken, tmp_path / 'run')
