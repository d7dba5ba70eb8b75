"""CPU time table"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cputime  # noqa: E402


def write_log(folder, bench, corner, seconds):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"deck_{k}: {value} s CPU\n" for k, value in enumerate(seconds)) + "fmin_ghz = 1\n")


def test_runs_summed_and_flagged(tmp_path, capsys):
    write_log(tmp_path, "ring", "tt", [500.0, 200.5])
    write_log(tmp_path, "ring", "slow", [100.0])
    write_log(tmp_path, "pfd", "tt", [700.0])
    write_log(tmp_path, "tspc", "tt", [300.0])
    write_log(tmp_path, "newbench", "tt", [1.0])
    assert cputime.main(tmp_path) == 0
    lines = {tuple(line.split()[:2]): line for line in capsys.readouterr().out.splitlines()}
    assert "700.5" in lines[("ring", "tt")] and "over guide" in lines[("ring", "tt")]
    assert "over guide" not in lines[("ring", "slow")]
    assert "no guide" in lines[("newbench", "tt")]
    assert "16.7 CPU-minutes in all, over their guide of 16" in lines[("divchain,", "pfd,")]
    assert "total of these runs: 30.0 CPU-minutes" in lines[("total", "of")]


def test_missing_logs_fail(tmp_path):
    assert cputime.main(tmp_path) == 1


def test_whole_reads_children(tmp_path, capsys):
    times = tmp_path / "times.txt"
    times.write_text("0m1.0s 0m0.5s\n100m30.0s 20m0.0s\n")
    assert cputime.whole(times, "3000") == 0
    out = capsys.readouterr().out
    assert "120.5 CPU-minutes" in out and "within the 240" in out
    assert "50.0 minutes of wall time" in out and "within the 60" in out
    times.write_text("0m1.0s 0m0.5s\n230m0.0s 20m0.0s\n")
    assert cputime.whole(times, "3900") == 0
    out = capsys.readouterr().out
    assert "250.0 CPU-minutes" in out and "OVER the 240" in out
    assert "65.0 minutes" in out and "OVER the 60" in out
    assert cputime.whole(times, "soon") == 1
    assert cputime.whole(times, "-5") == 1
    times.write_text("garbled\n")
    assert cputime.whole(times, "3000") == 1
