import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import seq_bench  # noqa: E402
import seq_reset  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LP_PERIOD_US = 1e6 / 32768


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def mutated_rtl(tmp_path, pattern, replacement):
    with open(seq_bench.RTL) as handle:
        text = handle.read()
    changed, count = re.subn(pattern, replacement, text)
    assert count > 0, f"{pattern} is not in the sequencer any more"
    path = tmp_path / "puf_seq.sv"
    path.write_text(changed)
    return str(path)


# BENCH OUTPUT
def test_passing_output():
    figures, failed = seq_bench.bench_figures(case("seq_bench_pass.txt"))
    assert figures["failures"] == 0
    assert figures["checks"] == 68556
    assert figures["read_fast_us"] == 379.0
    assert failed == []


def test_failing_output_keeps_its_count():
    # the bench prints only its first failures, so the count may exceed the lines
    figures, failed = seq_bench.bench_figures(case("seq_bench_strobe_early.txt"))
    assert figures["failures"] == 960
    assert len(failed) == 3
    assert failed[0].startswith("FAIL strobe_edge: fast read 1, bit 0")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("seq_bench finished\n", ""),
    lambda text: text.replace("checks = 68556", "checks = 0"),
    lambda text: text.replace("checks = 68556\n", ""),
    lambda text: text.replace("failures = 0", "failures = 0.5"),
    lambda text: text.replace("failures = 0", "failures = -1"),
    lambda text: text.replace("failures = 0", "failures = nan"),
    lambda text: text.replace("failures = 0", "failures = 2"),
    lambda text: "FAIL key_bits: half cycle 3\n" + text,
    lambda text: text.replace("reads = 30", "reads = 30\nreads = 31"),
    lambda text: text.replace("reads = 30", "reads: 30"),
    lambda text: text + "checks = 1\n",
    lambda text: "",
], ids=["no_end", "no_checks_run", "checks_missing", "fraction", "negative", "nan", "count_without_lines",
        "lines_without_count", "twice", "garbled", "after_end", "empty"])
def test_broken_output_fails(edit):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.bench_figures(edit(case("seq_bench_pass.txt")))


# RESET OUTPUT
def test_reset_outputs():
    figures, failed = seq_reset.reset_figures(case("seq_reset_pass.txt"))
    assert figures == {"samples": 522, "unknown_outputs": 0}
    assert failed == []
    figures, failed = seq_reset.reset_figures(case("seq_reset_chop_unknown.txt"))
    assert figures["unknown_outputs"] == 1
    assert "CHOP" in failed[0]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = 1"),
    lambda text: text.replace("samples = 522", "samples = 0"),
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = 42"),
    lambda text: text.replace("seq_reset finished", "seq_bench finished"),
    lambda text: text.replace("unknown_outputs = 0\n", ""),
], ids=["count_without_line", "no_samples", "more_than_outputs", "wrong_end", "missing"])
def test_broken_reset_output_fails(edit):
    with pytest.raises(seq_bench.BenchError):
        seq_reset.reset_figures(edit(case("seq_reset_pass.txt")))


# BENCHES ON THE SEQUENCER
def test_bench_on_the_sequencer(tmp_path, capsys):
    assert seq_bench.main(["--folder", str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["failures"] == "0"
    assert int(values["checks"]) > 10000
    assert float(values["read_fast_us"]) == pytest.approx(49 + 15 * 22, abs=1e-3)
    assert float(values["first_bit_lp_us"]) == pytest.approx(9 * LP_PERIOD_US, abs=1e-3)
    assert float(values["bit_lp_us"]) == pytest.approx(8 * LP_PERIOD_US, abs=1e-3)


def test_bench_catches_a_short_comparison(tmp_path, capsys):
    rtl = mutated_rtl(tmp_path, r"M_FAST\s*=\s*8\b", "M_FAST = 4")
    assert seq_bench.main(["--folder", str(tmp_path), "--rtl", rtl]) == 0
    values = printed(capsys)
    assert int(values["failures"]) > 0
    assert float(values["read_fast_us"]) == pytest.approx(379 - 16 * 4, abs=1e-3)


def test_bench_catches_comp_on_the_rising_edge(tmp_path, capsys):
    rtl = mutated_rtl(tmp_path, r"comp_n\s*<=\s*comp_p;", "comp_n <= 1'b0;")
    assert seq_bench.main(["--folder", str(tmp_path), "--rtl", rtl]) == 0
    assert int(printed(capsys)["failures"]) > 0


def test_reset_on_the_sequencer(tmp_path, capsys):
    assert seq_reset.main(["--folder", str(tmp_path)]) == 0
    assert printed(capsys) == {"unknown_outputs": "0", "samples": "522"}


def test_reset_catches_a_register_without_reset(tmp_path, capsys):
    rtl = mutated_rtl(tmp_path, r"\n\s*CHOP\s*<=\s*1'b0;", "")
    assert seq_reset.main(["--folder", str(tmp_path), "--rtl", rtl]) == 0
    assert printed(capsys)["unknown_outputs"] == "1"


def test_missing_sequencer_fails(tmp_path):
    assert seq_bench.main(["--folder", str(tmp_path), "--rtl", str(tmp_path / "none.sv")]) == 1
    assert seq_reset.main(["--folder", str(tmp_path), "--rtl", str(tmp_path / "none.sv")]) == 1


def test_sequencer_that_does_not_compile_fails(tmp_path):
    rtl = mutated_rtl(tmp_path, r"endmodule", "")
    assert seq_bench.main(["--folder", str(tmp_path), "--rtl", rtl]) == 1
