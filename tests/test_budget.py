"""Simulation budget of a CI run"""

import pytest

from whichfirst import budget


def write_ledger(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.1.tsv").write_text("".join(f"{row}\n" for row in rows))
    return folder


def test_ledger_sums_each_bench(tmp_path):
    folder = write_ledger(tmp_path / "ledger", ["delay\ttyp\t0\t0.6", "delay\ttyp\t1\t2.0",
                                                "delay\tslow\t1\t2.2", "strike\ttyp\t1\t1.1"])
    (folder / "strike.2.tsv").write_text("strike\tslow\t1\t1.3\n")
    ledger = budget.read_ledger(folder)
    assert ledger == {"delay": (2, pytest.approx(4.8)), "strike": (2, pytest.approx(2.4))}


@pytest.mark.parametrize("row, message", [
    ("delay\ttyp\t1", "not 'bench corner runs seconds'"),
    ("delay\ttyp\tone\t2.0", "not 'bench corner runs seconds'"),
    ("delay\ttyp\t-1\t2.0", "negative or garbled"),
    ("delay\ttyp\t1\tnan", "negative or garbled"),
])
def test_garbled_ledger_fails(tmp_path, row, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_ledger(write_ledger(tmp_path / "ledger", [row]))


def test_missing_ledger_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no simulation ledger"):
        budget.read_ledger(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(budget.BudgetError, match="no simulation ledger"):
        budget.read_ledger(tmp_path / "empty")


def test_shell_times():
    assert budget.shell_seconds("1m2.500s 0m0.250s") == pytest.approx(62.75)
    for garbled in ("", "1m2.5s", "1m2.5s 0.25s", "1h2m 0m1s"):
        with pytest.raises(budget.BudgetError):
            budget.shell_seconds(garbled)


def test_projection_counts_every_job_over_two_cores():
    # 40 core-minutes of simulation and 20 of other work on 8 cores in 12 minutes
    values = budget.figures({"bench": (100, 40 * 60)}, wall=12 * 60, children=60 * 60, cores=8)
    assert values["simulation"] == pytest.approx(40)
    assert values["other"] == pytest.approx(20)
    assert values["projection"] == pytest.approx(30)

    # A serial run never projects below its own wall time
    values = budget.figures({"bench": (1, 60)}, wall=20 * 60, children=10 * 60, cores=8)
    assert values["projection"] == pytest.approx(20)


def test_children_fewer_than_simulation_fail():
    with pytest.raises(budget.BudgetError, match="not this run's"):
        budget.figures({"bench": (100, 600)}, wall=300, children=0, cores=8)


def values(simulation=10.0, projection=20.0, wall=10.0, cores=8):
    return {"simulation": simulation, "other": 0.0, "projection": projection, "wall": wall,
            "cores": cores}


@pytest.mark.parametrize("changes, kind", [
    ({"simulation": 90.01}, "simulation"),
    ({"projection": 60.01}, "projection"),
    ({"wall": 45.01}, "wall"),
])
def test_miss_just_past_each_limit(changes, kind):
    assert budget.misses(values(**{key: value - 0.02 for key, value in changes.items()})) == []
    assert [found for found, _ in budget.misses(values(**changes))] == [kind]


def test_wall_limit_holds_only_on_eight_cores():
    assert budget.misses(values(wall=50.0, cores=2)) == []


def ci_arguments(tmp_path, pending_rows, simulation_seconds, children="200m0.0s 0m0.0s"):
    ledger = write_ledger(tmp_path / "ledger", [f"bench\ttyp\t10\t{simulation_seconds}"])
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + "".join(f"{row}  reason\n" for row in pending_rows))
    return ["--ledger", str(ledger), "--wall", "600", "--children", children,
            "--cores", "8", "--pending", str(pending)]


def test_unlisted_miss_fails_and_listed_one_passes(tmp_path, capsys):
    # 100 core-minutes of simulation: over 90, and a projection of 100 minutes over 60
    arguments = ci_arguments(tmp_path, [], 6000)
    assert budget.main(arguments) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert "no row plan:budget:simulation" in printed.err
    listed = ci_arguments(tmp_path, ["plan:budget:simulation", "plan:budget:projection"], 6000)
    assert budget.main(listed) == 0
    assert "listed as plan:budget:projection" in capsys.readouterr().out


def test_run_within_budget_prints_its_benches(tmp_path, capsys):
    assert budget.main(ci_arguments(tmp_path, [], 600, "30m0.0s 0m0.0s")) == 0
    out = capsys.readouterr().out
    print(out)
    assert "bench" in out and "10" in out
    assert "projected wall time on 2 cores: 15.0 minutes" in out


def test_missing_pending_list_fails(tmp_path):
    arguments = ci_arguments(tmp_path, [], 600)
    (tmp_path / "pending").unlink()
    assert budget.main(arguments) == 1
