from allstow.benchcpu import run_cpu, table


def test_cpu_from_the_last_line_of_either_log(tmp_path):
    run = tmp_path / "ring" / "typical"
    run.mkdir(parents=True)
    (run / "run.log").write_text("f_b0_lo = 1.8e9\ncpu_s = 12.5\ncpu_s = 150.2\n")
    assert run_cpu(run) == 150.2
    other = tmp_path / "loop" / "slow"
    other.mkdir(parents=True)
    (other / "command.log").write_text("locked = 1\ncpu_s = 1040.1\n")
    assert run_cpu(other) == 1040.1


def test_runs_without_cpu_are_counted_apart(tmp_path):
    for sample, text in (("typical_sample_1", "cpu_s = 30\n"), ("typical_sample_2", "duty_pct = 49.5\n")):
        folder = tmp_path / "duty" / sample
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    assert table(tmp_path)["duty"] == [2, 1, 30.0]
