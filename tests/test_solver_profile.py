# =============================================================================
# test_solver_profile.py: tests of the ngspice effort table
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import solver_profile  # noqa: E402


def log(iterations=1578, accepted=414, rejected=86, analysis=10.0, load=9.1):
    return (f"Total iterations = 2115\nTransient iterations = {iterations}\nTransient timepoints = {accepted}\n"
            f"Accepted timepoints = {accepted}\nRejected timepoints = {rejected}\n"
            f"Total analysis time (seconds) = {analysis + 1}\nTransient analysis time = {analysis}\n"
            f"Matrix load time = {load + 0.5}\nTransient load time = {load}\n")


def write(folder, bench, point, deck, text):
    path = folder / bench / point / f"{deck}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_known_answer_and_sum(tmp_path):
    write(tmp_path, "trim", "tt", "trim_code2", log())
    write(tmp_path, "trim", "tt", "trim_code1", log(iterations=1000, accepted=200, rejected=50, analysis=5.0, load=2.5))
    write(tmp_path, "trim", "tt", "command", "trim_code = 2\n")
    text = solver_profile.table(solver_profile.profiles(tmp_path, ["trim"]))
    lines = text.splitlines()
    assert len(lines) == 4
    code2 = next(line.split() for line in lines if "trim_code2" in line)
    assert code2[3:] == ["10", "414", "86", "3.16", "91.0"]
    code1 = next(line.split() for line in lines if "trim_code1" in line)
    assert code1[3:] == ["5", "200", "50", "4.00", "50.0"]
    total = lines[-1].split()
    assert total[:2] == ["trim", "all"] and total[2:] == ["15", "614", "136", "3.44", "77.3"]


@pytest.mark.parametrize("text", [
    log().replace("Rejected timepoints = 86\n", ""),
    log().replace("Transient load time = 9.1", "Transient load time = nine"),
    log() + "Accepted timepoints = 12\n",
    log(load=11.0),
    log(accepted=0),
])
def test_garbled_log_fails(tmp_path, text):
    write(tmp_path, "macro_rw", "tt", "macro_rw", text)
    with pytest.raises(solver_profile.ProfileError):
        solver_profile.profiles(tmp_path, ["macro_rw"])


def test_bench_without_statistics_fails(tmp_path):
    write(tmp_path, "macro_rw", "tt", "command", "errors = 0\n")
    assert solver_profile.main([str(tmp_path), "macro_rw"]) == 1
    assert solver_profile.main([str(tmp_path / "absent"), "macro_rw"]) == 1
