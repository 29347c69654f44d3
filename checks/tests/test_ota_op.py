"""The tracking zero's operating-point bench, benches/ota_op.sp."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
HEADER = REPO / 'tests' / 'cases' / 'cmfb' / 'header_tt.spice'
CELL = REPO / 'cells' / 'miller_ota.spice'
BENCH = REPO / 'benches' / 'ota_op.sp'
COPIES = {'XCZ': 'XMZA', 'XCQ': 'XMLQ', 'XCF': 'XM5A'}
SIZE = re.compile(r'(sky130_fd_pr__\w+) w=(\S+) l=(\S+) m=(\S+)\s*$')


def size(text, name):
    lines = [line for line in text.splitlines() if line.startswith(name + ' ')]
    if len(lines) != 1:
        raise ValueError(f'{name}: {len(lines)} lines')
    found = SIZE.search(lines[0])
    if not found:
        raise ValueError(f'{name}: no model, w, l and m in {lines[0]!r}')
    return found.groups()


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


def run(deck, folder, netlist=CELL):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(HEADER),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP='27', SIGNOFF_RES='typ')
    done = subprocess.run([sys.executable, '-m', 'checks.bench', str(deck)], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r'^(\w+) = (\S+)$', done.stdout, re.M)}


# The same operating point read from the cell's own devices, which only the schematic names.
IN_CELL = """* figures: gds_z vov_z gm5 vds_q vdsat_q i_l i_r
.param r0=50k cload=5p ibias=10u
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBU vdd ibu {ibias}
XU oun oup oup oun vcm ibu vdd 0 miller_ota
CLUP oup 0 {cload}
CLUN oun 0 {cload}
RLUP oup vcm {r0/2}
RLUN oun vcm {r0/2}
.option noopiter gminsteps=0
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
    deck.write_text(IN_CELL)
    return run(BENCH, folder / 'bench'), run(deck, folder / 'cell')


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
        run(BENCH, tmp_path / 'run', broken)
