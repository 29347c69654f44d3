import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from checks.tests.test_bench import run_bench


@pytest.fixture(scope='session')
def kit_header(tmp_path_factory):
    root = os.environ.get('PDK_ROOT') or '/opt/pdk'
    library = Path(root) / 'sky130A' / 'libs.tech' / 'combined' / 'sky130.lib.spice'
    assert library.is_file(), f'{library} not found'
    header = tmp_path_factory.mktemp('kit') / 'header_kit_tt.spice'
    header.write_text(f'.lib {library} tt\n.param vdd=1.8\n.temp 27\n')
    return header


@pytest.fixture(scope='session')
def run_together():
    """Runs {name: (deck, folder, variables)} one bench for each core this process may use."""
    # more runs than cores only slow each run towards its time-out
    workers = len(os.sched_getaffinity(0))

    def run(jobs):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {name: pool.submit(run_bench, deck, folder, **variables)
                       for name, (deck, folder, variables) in jobs.items()}
            return {name: future.result() for name, future in futures.items()}
    return run
