import pytest

from stepic import cost, cputime

DECK_LOG = """No. of Data Rows : 1200
time_points = 1.2000000000e+03
cycle_points = 2.2400000000e+02
Accepted timepoints = 1200
cpu_s = 12.50
"""

COMMAND_LOG = """error_pct = 0.03
channel_cpu_s = 100
channel_time_points = 85000
channel_cycle_points = 261
cpu_s = 180.25
"""

TIMES = "0m0.011s 0m0.004s\n61m30.500s 2m0.250s\n"


def run_folder(root, config, bench, where, name, text):
    folder = root / config / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


@pytest.fixture
def runs(tmp_path):
    run_folder(tmp_path, "stepic", "transfer", "tt", "run.log", DECK_LOG)
    run_folder(tmp_path, "stepic", "transfer", "ss_cold", "run.log", DECK_LOG.replace("12.50", "17.50"))
    run_folder(tmp_path, "stepic", "agreement", "tt", "command.log", COMMAND_LOG)
    return tmp_path


def test_runs_are_summed_by_bench(runs):
    found = cost.collect([runs / "stepic"])
    rows = {row[1]: row for row in cost.summary(found)}
    config, bench, count, mean, most, points, cycle, total = rows["transfer"]
    assert (count, mean, most, points, cycle, total) == (2, 15.0, 17.5, 1200, 224, 30.0)
    assert rows["agreement"][2:] == (1, 180.25, 180.25, 85000, 261, 180.25)


def test_fault_runs_are_their_own_configuration(runs):
    (runs / "stepic" / "faults" / "plate").mkdir(parents=True)
    (runs / "stepic" / "faults" / "plate" / "run.log").write_text("SIGNOFF run of a copy\n")
    run_folder(runs / "stepic" / "faults" / "plate", "run", "model", "tt", "command.log", COMMAND_LOG)
    configs = {run.config for run in cost.collect([runs / "stepic"])}
    assert configs == {"stepic", "stepic (faults/plate/run)"}


def test_a_run_without_its_cpu_fails(runs):
    run_folder(runs, "stepic", "loop", "tt", "run.log", "phase_margin_deg = 78\n")
    with pytest.raises(cost.CostError, match="no cpu_s"):
        cost.collect([runs / "stepic"])


def test_a_configuration_without_runs_fails(tmp_path):
    (tmp_path / "stepic_ota").mkdir()
    with pytest.raises(cost.CostError, match="no bench run"):
        cost.collect([tmp_path / "stepic_ota"])
    with pytest.raises(cost.CostError, match="no run folder"):
        cost.collect([tmp_path / "missing"])


def test_times_of_the_whole_run(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text(TIMES)
    assert cputime.parse_times(times) == pytest.approx([0.011, 0.004, 3690.5, 120.25])
    assert cost.user_seconds(times) == pytest.approx(3690.511)
    times.write_text("garbled\n")
    with pytest.raises(ValueError):
        cputime.parse_times(times)


def test_readme_block_is_replaced(runs, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{cost.README_START}\nold\n{cost.README_END}\nafter\n")
    assert cost.main([str(runs / "stepic"), "--readme", str(readme), "--run", "CI run of x"]) == 0
    text = readme.read_text()
    assert "old" not in text and "CI run of x" in text and text.endswith("after\n")
    assert "| stepic | transfer | 2 | 15.0 | 17.5 | 1200 | 224 | 30 |" in text


def test_readme_without_the_block_fails(runs, tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    assert cost.main([str(runs / "stepic"), "--readme", str(readme)]) == 1
    assert "no block" in capsys.readouterr().err


def test_cputime_finds_no_simulator_above_pytest():
    with pytest.raises(LookupError):
        cputime.simulator_seconds(cputime.os.getpid())
