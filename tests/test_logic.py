import shutil

import pytest

from addicyc import logic
from addicyc.logic import BenchError

RUN = """\
case reset and wake-up          1 codes     0 failures
FAIL at 5166.6 ns: DVALID 1 with no code due, DOUT 17
case dc inputs                  8 codes     1 failures
logic.failures = 3
logic.unknown_outputs = 12
logic bench complete: 2 cases, 9 codes
/work/main/benches/logic_tb.sv:626: $finish called at 6410974356 (1ps)
"""

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                  reason="Icarus Verilog is not installed")


def bench(body):
    return f"`timescale 1ns/1ps\nmodule fake_tb;\n  initial begin\n{body}  end\nendmodule\n"


def test_known_run_gives_its_figures():
    assert logic.read_figures(RUN) == [("failures", 3), ("unknown_outputs", 12)]


def test_figures_follow_the_run_not_their_order():
    swapped = RUN.replace("logic.failures = 3\nlogic.unknown_outputs = 12",
                          "logic.unknown_outputs = 0\nlogic.failures = 21")
    assert logic.read_figures(swapped) == [("failures", 21), ("unknown_outputs", 0)]


@pytest.mark.parametrize("change", [
    ("logic bench complete: 2 cases, 9 codes\n", ""),
    ("logic.failures = 3\n", ""),
    ("logic.unknown_outputs = 12\n", ""),
    ("logic.failures = 3", "logic.failures = none"),
    ("logic.failures = 3", "logic.failures = -3"),
    ("logic.failures = 3", "logic.failures = 3.5"),
    ("logic.failures = 3", "logic.failures 3"),
    ("logic.failures = 3\n", "logic.failures = 3\nlogic.failures = 0\n"),
    ("logic.failures = 3\n", "logic.failure = 3\n"),
    ("2 cases", "3 cases"),
    ("/work/main", "logic.failures = 0\n/work/main"),
    ("/work/main", "case ramp     2049 codes     0 failures\n/work/main"),
])
def test_garbled_or_missing_output_fails(change):
    with pytest.raises(BenchError):
        logic.read_figures(RUN.replace(*change))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic.read_figures("")


@needs_icarus
def test_compiled_bench_gives_its_figures(tmp_path):
    source = tmp_path / "fake_tb.sv"
    source.write_text(bench('    $display("case one  1 codes  0 failures");\n'
                            '    $display("logic.failures = 2");\n'
                            '    $display("logic.unknown_outputs = 0");\n'
                            '    $display("logic bench complete: 1 cases, 1 codes");\n'
                            '    $finish;\n'))
    assert logic.run(tmp_path / "run", [source]) == [("failures", 2), ("unknown_outputs", 0)]
    assert "logic.failures = 2" in (tmp_path / "run" / "logic.log").read_text()


@needs_icarus
@pytest.mark.parametrize("body", [
    # ends before its last case
    '    $display("logic.failures = 0");\n    $display("logic.unknown_outputs = 0");\n    $finish;\n',
    # stops at its limit
    '    $display("logic bench stopped: no end within 10 clock cycles");\n    $fatal(1);\n',
    # does not compile
    '    $display("logic.failures = 0")\n',
])
def test_bench_that_fails_or_ends_early_gives_no_figure(tmp_path, body):
    source = tmp_path / "fake_tb.sv"
    source.write_text(bench(body))
    with pytest.raises(BenchError):
        logic.run(tmp_path / "run", [source])


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--model", str(tmp_path / "nomodel.sv")]) != 0
    assert "nomodel.sv is missing" in capsys.readouterr().err
    assert not (tmp_path / "logic_tb.vvp").exists()
