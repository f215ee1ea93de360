import importlib

import pytest

from measure import sweeps


@pytest.mark.parametrize("module", ["crossings.run", "operating.run", "linearity.run"])
def test_a_missing_configuration_fails_in_one_line_and_keeps_the_record(module, monkeypatch, capsys, tmp_path):
    runner = importlib.import_module(module)
    record = runner.ROOT / module.split(".")[0] / "results.md"
    before = record.read_text()
    monkeypatch.setattr(runner, "CONFIG", "signoff/nothing_here.toml")
    monkeypatch.setattr("sys.argv", ["run", str(tmp_path)])
    assert runner.main() == 1
    error = capsys.readouterr().err.strip()
    assert "no configuration signoff/nothing_here.toml" in error and "\n" not in error
    assert record.read_text() == before


@pytest.mark.parametrize("module", ["crossings.run", "operating.run", "linearity.run"])
def test_signoff_off_the_path_fails_in_one_line_and_keeps_the_record(module, monkeypatch, capsys, tmp_path):
    runner = importlib.import_module(module)
    record = runner.ROOT / module.split(".")[0] / "results.md"
    before = record.read_text()
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["run", str(tmp_path)])
    assert runner.main() == 1
    error = capsys.readouterr().err.strip()
    assert "is not on PATH" in error and "\n" not in error
    assert record.read_text() == before


def test_a_record_without_any_figure_is_not_written(tmp_path):
    path = tmp_path / "results.md"
    path.write_text("earlier record\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.write_record(path, ["# runs", "", "42 of 42 runs failed"], 0)
    assert path.read_text() == "earlier record\n"
    sweeps.write_record(path, ["# runs", "one figure"], 1)
    assert path.read_text() == "# runs\none figure\n"


def test_runs_keep_their_order_and_exit_codes(tmp_path):
    commands = {"second": ["sh", "-c", "sleep 0.2; echo two; exit 3"], "first": ["sh", "-c", "echo one"]}
    results = sweeps.run_all(commands, tmp_path, 2)
    assert list(results) == ["second", "first"]
    assert results["second"] == (3, "two\n")
    assert results["first"] == (0, "one\n")


def test_a_command_that_cannot_start_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.run_all({"x": ["no-such-program-here"]}, tmp_path, 1)
