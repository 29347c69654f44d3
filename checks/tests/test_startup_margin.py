import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
FIXTURES = REPO / 'tests' / 'fixtures'
KIT_ROOT = '/opt/pdk'  # the root in the fixture header, as signoff wrote it
PULLDOWN = 'XMPA xp kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5'


def kit_header(folder, name):
    root = os.environ.get('PDK_ROOT')
    if not root or not (Path(root) / 'sky130A').is_dir():
        pytest.fail('PDK_ROOT does not hold sky130A')
    text = (FIXTURES / f'signoff_header_{name}.spice').read_text().replace(KIT_ROOT, root)
    path = folder / 'header.spice'
    path.write_text(text)
    return path


def run_startup(folder, netlist, header):
    folder.mkdir(parents=True, exist_ok=True)
    env = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_TEMP='-40', SIGNOFF_RES='high')
    return subprocess.run([sys.executable, '-m', 'checks.bench', 'benches/ota_startup.sp'], cwd=REPO,
                          env=env, capture_output=True, text=True, timeout=300)


# A random fault draw left the OTA stuck at rcmax_cold with one start-up pull-down at half
# width. The extracted run had landed on a false solution of the kit's resistor model, and
# the variant starts once the step is bounded.
def test_half_width_pulldown_starts_at_rcmax_cold(tmp_path):
    text = (REPO / 'cells' / 'miller_ota.spice').read_text()
    assert text.count(PULLDOWN) == 1
    netlist = tmp_path / 'miller_ota.spice'
    netlist.write_text(text.replace(PULLDOWN, PULLDOWN.replace('w=2', 'w=1')))
    done = run_startup(tmp_path / 'run', netlist, kit_header(tmp_path, 'rcmax_cold'))
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r'^(\w+) = (\S+)$', done.stdout, re.M))
    assert float(figures['startup_cm_err_mv']) < 30
