# =============================================================================
# test_read_path.py: figures of the main job from a signoff sim log
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import read_path  # noqa: E402

LOG = ("trim tt: split_code3_mv=180.5, access_code3_ns=2.1, split_code2_mv=131.2, access_code2_ns=1.98, "
       "trim_code=2, table_code=2, split_mv=131.2, access_ns=1.98\n"
       "row trim, met: 131.2 mV (at least 100) at tt\nNot a sign-off. Configured netlists\n")


def test_figures_of_the_trimmed_code():
    where, found = read_path.figures(LOG)
    assert where == "tt"
    assert (found["trim_code"], found["split_mv"], found["access_ns"]) == (2, 131.2, 1.98)


@pytest.mark.parametrize("text", ["", LOG.replace("access_ns=1.98", ""), LOG.replace("split_mv=131.2", "split_mv=wide"),
                                  LOG + LOG.splitlines()[0] + "\n", LOG.replace(", trim_code", "; trim_code")])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(read_path.LogError):
        read_path.figures(text)


def test_script_prints_the_figures_and_fails_without_a_log(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(LOG)
    done = subprocess.run([sys.executable, ROOT / "tools" / "read_path.py", log], capture_output=True, text=True)
    assert done.returncode == 0 and "131.2" in done.stdout and "1.98" in done.stdout
    done = subprocess.run([sys.executable, ROOT / "tools" / "read_path.py", tmp_path / "absent.log"],
                          capture_output=True, text=True)
    assert done.returncode != 0
