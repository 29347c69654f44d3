import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / 'tests' / 'cases' / 'cmfb'
CELL = REPO / 'cells' / 'miller_ota.spice'


def ideal_tail(text):
    bias = re.search(r'^XMB \S+ \S+ \S+ \S+ \S+ .*\bm=(\d+)', text, re.M)
    tail = re.search(r'^XM0 tail IBIAS VSS VSS \S+ .*\bm=(\d+)\s*$', text, re.M)
    assert bias and tail, 'XMB or XM0 not found in the schematic'
    current = 10e-6 * int(tail.group(1)) / int(bias.group(1))
    return text.replace(tail.group(0), f'IM0 tail VSS {current:.6g}')


def broken_at_sense(text):
    text = text.replace('.subckt miller_ota INP INN OUTP OUTN VCM IBIAS VDD VSS',
                        '.subckt miller_ota_break INP INN OUTP OUTN VCM IBIAS VDD VSS cms cmsg')
    cut, count = re.subn(r'^(XMC1 vcmfb) cms ', r'\1 cmsg ', text, flags=re.M)
    assert count == 1, 'XMC1 gate not found'
    return cut


def run_bench(deck, netlist, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / 'header_tt.spice'),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP='27', SIGNOFF_RES='typ')
    done = subprocess.run([sys.executable, '-m', 'checks.bench', str(deck)], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r'^(\w+) = (\S+)$', done.stdout, re.M)}


def test_cmfb_margin_agrees_with_loop_break(tmp_path):
    # With an ideal tail the common-mode loop is a single loop, so the margin read from the
    # VCM response must match a Middlebrook break at the error amplifier's input.
    cell = ideal_tail(CELL.read_text())
    plain = tmp_path / 'plain.spice'
    plain.write_text(cell)
    cut = tmp_path / 'cut.spice'
    cut.write_text(broken_at_sense(cell))
    (tmp_path / 'a').mkdir()
    (tmp_path / 'b').mkdir()

    bench = run_bench(REPO / 'benches' / 'ota_loop.sp', plain, tmp_path / 'a')['cmfb_pm_deg']
    reference = run_bench(CASES / 'loop_break.sp', cut, tmp_path / 'b')['cmfb_break_pm_deg']
    assert 40 < reference < 130
    assert abs(bench - reference) < 4, (bench, reference)
