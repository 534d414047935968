import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def bench_text(failed=(), count=None, planned=None):
    count = logic.CHECKS if count is None else count
    planned = logic.CHECKS if planned is None else planned
    lines = []
    for index in range(count):
        name = f"case_{index}"
        verdict = "FAIL" if name in failed else "PASS"
        lines.append(f"{verdict} {name} expected=code {index}, done 0 then 1 got=code {index + (verdict == 'FAIL')}")
    lines.append(f"RESULT checks={count} planned={planned}")
    return "\n".join(lines) + "\n"


def reset_text(unknowns=0, edges=None):
    edges = logic.RESET_EDGES if edges is None else edges
    return f"RESULT unknown_bits={unknowns} edges={edges} first_unknown_edge=-1\n"


def test_checks_are_read_with_their_verdicts():
    checks = logic.parse_bench(bench_text(failed={"case_3", "case_40"}))
    assert len(checks) == logic.CHECKS
    assert [name for name, passed, *_ in checks if not passed] == ["case_3", "case_40"]
    assert checks[3][2:] == ("code 3, done 0 then 1", "code 4")


def test_info_lines_are_allowed():
    text = "INFO f_0: a decision of the reference lies 1e-07 V from its threshold\n" + bench_text()
    assert len(logic.parse_bench(text)) == logic.CHECKS


@pytest.mark.parametrize("text", [
    bench_text().replace("RESULT", "RESULTS"),
    bench_text() + "tests/logic/logic_bench.sv:500: $finish called at 1 (1ps)\n",
    bench_text().replace("PASS case_5 expected=", "PASS case_5 expect="),
    bench_text().replace("PASS case_5", "pass case_5"),
    bench_text().replace("RESULT checks", "RESULT checks=1 checks"),
])
def test_garbled_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_missing_result_line_fails():
    with pytest.raises(logic.BenchError, match="no result line"):
        logic.parse_bench("".join(bench_text().splitlines(keepends=True)[:-1]))


@pytest.mark.parametrize("count, planned", [(logic.CHECKS - 1, logic.CHECKS - 1), (logic.CHECKS, logic.CHECKS + 1),
                                            (logic.CHECKS + 1, logic.CHECKS + 1)])
def test_wrong_number_of_checks_fails(count, planned):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_text(count=count, planned=planned))


def test_check_printed_twice_fails():
    text = bench_text().replace("case_7 ", "case_6 ")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_bench(text)


def test_reset_result():
    assert logic.parse_reset(reset_text(unknowns=0)) == 0
    assert logic.parse_reset(reset_text(unknowns=35)) == 35
    for text in ["", reset_text(edges=logic.RESET_EDGES - 1), reset_text() + reset_text(),
                 "unknown bits 0\n" + reset_text(), reset_text().replace("unknown_bits", "unknowns")]:
        with pytest.raises(logic.BenchError):
            logic.parse_reset(text)


def test_misses_file(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("f_128 the fine count starts one level late\n\ncase_2 another reason\n")
    assert logic.read_misses(listed) == {"f_128": "the fine count starts one level late", "case_2": "another reason"}
    listed.write_text("f_128\n")
    with pytest.raises(logic.BenchError):
        logic.read_misses(listed)
    with pytest.raises(OSError):
        logic.read_misses(tmp_path / "absent.txt")


def run_main(monkeypatch, tmp_path, capsys, bench, misses, enforce=True):
    listed = tmp_path / "misses.txt"
    listed.write_text(misses)
    outputs = {"logic_bench": bench, "reset_test": reset_text(unknowns=2)}
    monkeypatch.setattr(logic, "simulate", lambda name, folder: outputs[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic.py"] + (["--misses", str(listed)] if enforce else []))
    monkeypatch.setattr(logic, "MISSES", listed)
    status = logic.main()
    return status, capsys.readouterr().out.splitlines()


def test_listed_failure_passes_and_is_counted(monkeypatch, tmp_path, capsys):
    status, lines = run_main(monkeypatch, tmp_path, capsys, bench_text(failed={"case_4"}), "case_4 known\n")
    assert status == 0
    assert "failures = 1" in lines and "reset_unknowns = 2" in lines
    assert any(line.startswith("# FAIL case_4 (listed miss)") for line in lines)


def test_unlisted_failure_fails_with_its_name(monkeypatch, tmp_path, capsys):
    bench = bench_text(failed={"case_4", "case_9"})
    status, lines = run_main(monkeypatch, tmp_path, capsys, bench, "case_4 known\n")
    assert status == 1
    assert "not on the list of known misses: case_9" in lines
    assert "not on the list of known misses: case_4" not in lines
    assert "failures = 2" in lines


def test_without_enforcement_an_unlisted_failure_is_only_marked(monkeypatch, tmp_path, capsys):
    bench = bench_text(failed={"case_9"})
    status, lines = run_main(monkeypatch, tmp_path, capsys, bench, "case_4 known\n", enforce=False)
    assert status == 0
    assert "failures = 1" in lines
    assert any(line.startswith("# FAIL case_9 (not listed)") for line in lines)


def test_listed_name_that_is_no_check_fails(monkeypatch, tmp_path, capsys):
    status, lines = run_main(monkeypatch, tmp_path, capsys, bench_text(), "case_400 typo\n")
    assert status == 1
    assert not any(line.startswith("failures") for line in lines)
