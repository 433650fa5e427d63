# ==========================================================================
# test_pcell.py   loading the kit's PCell library
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LOAD = ("from kospixelsizer.layout import pcell; "
        "print(len(pcell.shapes('cmim', {'w': '2u', 'l': '2u'})))")


def load(tmp_path):
    return subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, TMPDIR=str(tmp_path)))


def test_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    # A file name that the kit writes on import is taken in the shared folder,
    # as another build's half-done import would leave it.
    (tmp_path / "SVaricap_code_pre.py").mkdir()
    done = load(tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    assert int(done.stdout.split()[-1]) >= 4
    assert sorted(path.name for path in tmp_path.iterdir()) == ["SVaricap_code_pre.py"]


def test_library_loads_twice_at_once(tmp_path):
    runs = [subprocess.Popen([sys.executable, "-c", LOAD], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True,
                             env=dict(os.environ, TMPDIR=str(tmp_path)))
            for _ in range(3)]
    for run in runs:
        _, error = run.communicate(timeout=300)
        assert run.returncode == 0, error[-2000:]
