# ----------------------------------------------------------------------------
# test_logic_bench.py    runner of the cocotb logic bench
# ----------------------------------------------------------------------------

import json

import pytest

from orpal import logic_bench


def test_short_case_through_the_runner(tmp_path):
    result = logic_bench.run(tmp_path, ["lock_tt_n156"])
    assert result.error == ""
    assert [case.name for case in result.cases] == ["lock_tt_n156"]
    assert result.failures == 0, result.cases[0].detail
    assert result.cases[0].figures["lock_us"] <= 3.0
    assert result.cpu_seconds > 0


def test_case_without_outcome_fails(tmp_path):
    results = tmp_path / "results.jsonl"
    results.write_text(json.dumps({"case": "a", "outcome": "pass"}) + "\nnot json\n")
    cases = logic_bench.read_results(results, ["a", "b"])
    assert [(case.name, case.passed) for case in cases] == [("a", True), ("b", False), ("line 2", False)]
    assert not any(case.passed for case in logic_bench.read_results(tmp_path / "none", ["a"]))


def test_report_prints_figures_only_for_a_bench_that_ran():
    cases = [logic_bench.CaseOutcome("a", True, "lock 1.2 us"), logic_bench.CaseOutcome("b", False, "no lock")]
    lines = logic_bench.report(logic_bench.BenchResult(1, cases, 1.0))
    assert lines[-2:] == ["failures = 1", "cases = 2"]
    assert lines[1].startswith("# b") and "FAIL" in lines[1]
    broken = logic_bench.report(logic_bench.BenchResult(2, cases, 1.0, "build failed"))
    assert not any(line.startswith(("failures", "cases")) for line in broken)


def test_every_case_has_an_expected_outcome():
    names = logic_bench.case_names()
    assert len(names) == len(set(names)) >= 30


def test_plant_file_from_the_model_dump(tmp_path):
    from orpal import gen_logic_plant, logic_plant, model, model_bench

    mid = {24: 2.26e9, 48: 4.30e9}
    curves = {24: ((0.26, 0.35, 0.44), (2.19e9, 2.26e9, 2.33e9))}
    record = model_bench.plant_record("ss", model.LoopParameters(ratio=12.8), mid, curves)
    model_bench.write_plant(tmp_path / "model_plant.json", record)
    data = gen_logic_plant.generate(tmp_path, "ss", tmp_path / "plant.json", "0" * 40)
    assert not data["provisional"] and data["run"]["commit"] == "0" * 40
    assert data["extrapolated_bands"] == [0, 63]
    corner = logic_plant.read_corner(tmp_path / "plant.json")
    assert corner.table.mid(24) == pytest.approx(2.26e9) and corner.table.mid(0) < corner.table.mid(1)
