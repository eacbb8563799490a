from benches.record import bench_figures, report, sample_figures

LOG = "figures from the schematic\nerror_2730_lsb = -0.61\nstep_2730_2731_lsb = 1.89\ncpu_s = 1900.0\n"


def write_log(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_report_lists_each_figure_of_the_bench_log(tmp_path):
    write_log(tmp_path, "splitjump", "tt", LOG)
    values = bench_figures(tmp_path, "splitjump", "tt")
    assert values == {"error_2730_lsb": -0.61, "step_2730_2731_lsb": 1.89, "cpu_s": 1900.0}
    text, ok = report("splitjump", "tt", "sim x", "row jump, met\nsplitjump tt: and 36 more\n", 60.0, values)
    assert ok
    assert "| step_2730_2731_lsb | 1.89 |" in text and "| error_2730_lsb | -0.61 |" in text
    assert "- row jump, met" in text


def test_a_run_without_figures_is_recorded_as_such(tmp_path):
    values = bench_figures(tmp_path, "splitjump", "tt")
    text, ok = report("splitjump", "tt", "sim x", "ngspice exited with 1\n", 60.0, values)
    assert not ok
    assert "gave no figures" in text and "ngspice exited with 1" in text


def test_samples_are_read_from_each_run_folder(tmp_path):
    for sample, error in (("10001", "0.42"), ("10002", "-0.7")):
        write_log(tmp_path, "fivecode", f"tt_sample_{sample}", f"noise\nerror_1365_lsb = {error}\nmax_error_lsb = 0.9\n")
    samples = sample_figures(tmp_path, "fivecode", "tt")
    assert samples == {"10001": {"error_1365_lsb": 0.42, "max_error_lsb": 0.9},
                       "10002": {"error_1365_lsb": -0.7, "max_error_lsb": 0.9}}
    text, ok = report("fivecode", "tt", "sim x", "", 1.0, {"error_1365_lsb": 0.1, "max_error_lsb": 0.2}, samples)
    assert ok and "| 10002 | -0.7 | 0.9 |" in text


def test_a_sample_without_figures_fails_the_record(tmp_path):
    write_log(tmp_path, "fivecode", "tt_sample_10001", "Traceback\n")
    samples = sample_figures(tmp_path, "fivecode", "tt")
    text, ok = report("fivecode", "tt", "sim x", "", 1.0, {"max_error_lsb": 0.2}, samples)
    assert not ok and "no value" in text


def test_a_printed_table_is_kept_in_the_record(tmp_path):
    from benches.record import log_table
    write_log(tmp_path, "memory", "ss_hot", "| previous word | word |\n|---|---|\n| 0 | 4095 |\nmemory_worst_lsb = 0.05\n")
    table = log_table(tmp_path / "spec" / "memory" / "ss_hot")
    assert table == ["| previous word | word |", "|---|---|", "| 0 | 4095 |"]
    text, ok = report("memory", "ss_hot", "sim x", "", 60.0, {"memory_worst_lsb": 0.05}, table=table)
    assert ok and "| 0 | 4095 |" in text
    assert log_table(tmp_path / "none") == []


def test_each_record_names_the_make_target_that_made_it():
    from benches.record import target_of
    assert target_of("codes24", "benches/codes24.toml", []) == "codes24"
    assert target_of("flip", "benches/crossings.toml", []) == "crossings"
    assert target_of("fivecode", "signoff/athel.toml", ["--samples", "3", "--seed", "1"]) == "mismatch"
    assert target_of("splitjump", "signoff/athel.toml", []) == "splitjump"
