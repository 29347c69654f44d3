import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
FIXTURES = REPO / 'tests' / 'fixtures'
SETTINGS = REPO / 'tests' / 'cases' / 'bench' / 'signoff.spiceinit'  # as signoff gives ngspice
KIT_ROOT = '/opt/pdk'  # the root in the fixture header, as signoff wrote it
PULLDOWN_A = 'XMPA xp kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5'
PULLDOWN_B = 'XMPB xn kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5'


def kit_header(folder, name):
    root = os.environ.get('PDK_ROOT')
    if not root or not (Path(root) / 'sky130A').is_dir():
        pytest.fail('PDK_ROOT does not hold sky130A')
    text = (FIXTURES / f'signoff_header_{name}.spice').read_text().replace(KIT_ROOT, root)
    path = folder / 'header.spice'
    path.write_text(text)
    return path


def ota_variant(folder, widths):
    text = (REPO / 'cells' / 'miller_ota.spice').read_text()
    for line, width in zip((PULLDOWN_A, PULLDOWN_B), widths):
        assert text.count(line) == 1
        text = text.replace(line, line.replace('w=2', f'w={width}'))
    path = folder / 'miller_ota.spice'
    path.write_text(text)
    return path


def run_startup(folder, netlist, settings):
    run = folder / 'run'
    init = folder / 'init'
    run.mkdir()
    init.mkdir()
    if settings:
        (init / '.spiceinit').write_text(SETTINGS.read_text())
    env = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(kit_header(folder, 'rcmax_cold')),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP='-40', SIGNOFF_RES='high',
               SPICE_USERINIT_DIR=str(init))
    return subprocess.run([sys.executable, '-m', 'checks.bench', 'benches/ota_startup.sp'], cwd=REPO,
                          env=env, capture_output=True, text=True, timeout=300)


# One start-up pull-down at half width must still start at rcmax_cold.
def test_half_width_pulldown_starts_at_rcmax_cold(tmp_path):
    done = run_startup(tmp_path, ota_variant(tmp_path, (1, 2)), settings=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r'^(\w+) = (\S+)$', done.stdout, re.M))
    assert float(figures['startup_cm_err_mv']) < 30


# Without signoff's ngspice settings this variant settles on a false solution of the kit's
# resistor model even with the bounded step, and the bench must stop rather than print it.
@pytest.mark.xfail(strict=True, reason=(
    'listed miss maeladdertile:startup_false_solution_case: with the second pass of '
    'miller_ota this variant starts, so no false solution reaches the rail check'))
def test_false_solution_stops_the_bench(tmp_path):
    done = run_startup(tmp_path, ota_variant(tmp_path, (0.42, 0.42)), settings=False)
    assert done.returncode != 0
    assert 'leaves the rails' in done.stderr
    assert done.stdout == ''


# RAIL LISTS

def inner_nets(cell):
    text = (REPO / 'cells' / f'{cell}.spice').read_text()
    ports = set(re.search(rf'^\.subckt {cell} (.*)$', text, re.M).group(1).split())
    nets = set()
    for line in text.splitlines():
        if line.startswith('X'):
            nets.update(word for word in line.split()[1:-1] if '=' not in word
                        and not word.startswith('sky130_fd_pr__'))
    return nets - ports


def rail_list(deck):
    lines = [line for line in (REPO / 'benches' / f'{deck}.sp').read_text().splitlines()
             if line.startswith('foreach node ')]
    assert len(lines) == 1
    return set(lines[0].split()[2:])


@pytest.mark.parametrize('deck, instances', [
    ('ota_startup', {'xdut': 'miller_ota'}),
    ('ota_startup_bias', {'xdut': 'miller_ota', 'xbias': 'gm_bias'}),
    ('bias_startup', {'xdut': 'gm_bias'}),
])
def test_rail_lists_hold_every_inner_net(deck, instances):
    listed = rail_list(deck)
    for instance, cell in instances.items():
        nets = inner_nets(cell)
        assert len(nets) > 5
        missing = {f'{instance}.{net}' for net in nets} - listed
        assert not missing, f'{deck} does not check {sorted(missing)}'
