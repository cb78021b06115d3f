import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_timing_without_the_library_fails(tmp_path):
    # the estimate reads the kit's slow library; a kit that is not there is a failure, not a pass
    result = subprocess.run([str(ROOT / "rtl/timing.sh")], capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), BUILD=str(tmp_path / "build")))
    assert result.returncode != 0
    assert "no library" in result.stderr
    assert not (tmp_path / "build" / "report.txt").exists()
