import subprocess
from pathlib import Path

import pytest

RC_SINE = Path(__file__).parent / "cases" / "rc_sine.cir"


# The deck writes every output format. It runs here rather than in the tree
# because the project keeps no waveform files.
@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_sine")
    done = subprocess.run(["ngspice", "-b", str(RC_SINE)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
