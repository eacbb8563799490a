import pytest

from benches.record import report, sample_figures

LINE = "splitjump tt: error_0_lsb=0, error_2730_lsb=-0.61, step_2730_2731_lsb=1.89, cpu_s=1900"


def test_report_lists_each_figure():
    text, ok = report("splitjump", "tt", "sim x", "row a met\n" + LINE + "\n", 60.0)
    assert ok
    assert "| step_2730_2731_lsb | 1.89 |" in text and "| error_2730_lsb | -0.61 |" in text


def test_a_run_without_figures_is_recorded_as_such():
    text, ok = report("splitjump", "tt", "sim x", "ngspice exited with 1\n", 60.0)
    assert not ok
    assert "gave no figures" in text and "ngspice exited with 1" in text


def test_samples_are_read_from_each_run_folder(tmp_path):
    for sample, error in (("10001", "0.42"), ("10002", "-0.7")):
        folder = tmp_path / "spec" / "fivecode" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"noise\nerror_1365_lsb = {error}\nmax_error_lsb = 0.9\n")
    samples = sample_figures(tmp_path, "fivecode", "tt")
    assert samples == {"10001": {"error_1365_lsb": 0.42, "max_error_lsb": 0.9},
                       "10002": {"error_1365_lsb": -0.7, "max_error_lsb": 0.9}}
    text, ok = report("fivecode", "tt", "sim x", "fivecode tt: error_1365_lsb=0.1, max_error_lsb=0.2\n", 1.0, samples)
    assert ok and "| 10002 | -0.7 | 0.9 |" in text


def test_a_sample_without_figures_fails_the_record(tmp_path):
    folder = tmp_path / "spec" / "fivecode" / "tt_sample_10001"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("Traceback\n")
    samples = sample_figures(tmp_path, "fivecode", "tt")
    text, ok = report("fivecode", "tt", "sim x", "fivecode tt: max_error_lsb=0.2\n", 1.0, samples)
    assert not ok and "no value" in text
