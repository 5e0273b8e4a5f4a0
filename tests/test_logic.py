"""Logic bench summaries and runs on the clockgen RTL."""

import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "lost_nonoverlap.patch")

def figures(text):
    return {match.group(1): int(match.group(2)) for match in re.finditer(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


def test_summary_read():
    text = "clockgen_tb: 344 conversions, 11562 checks\nfailures = 0\n"
    assert logic.summary(text, "failures") == 0


def test_count_picked_among_other_numbers():
    text = ("clockgen_tb: mismatch at 18.750 ns, conversion 3, slot 2.5T: phi2 is 1, expected 0\n"
            "clockgen_tb: 12 conversions, 402 checks\n"
            "failures = 7\n"
            "unknown_outputs = 2\n")
    assert logic.summary(text, "failures") == 7
    assert logic.summary(text, "unknown_outputs") == 2


@pytest.mark.parametrize("text", [
    "clockgen_tb: 344 conversions, 11562 checks\n",
    "",
    "failures_listed = 3\n",
])
def test_missing_summary_fails(text):
    with pytest.raises(LogicError):
        logic.summary(text, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures: 3", "failures = 3 4", "failures ="])
def test_garbled_summary_fails(line):
    with pytest.raises(LogicError):
        logic.summary(f"clockgen_tb: 8 conversions\n{line}\n", "failures")


def test_repeated_summary_fails():
    with pytest.raises(LogicError):
        logic.summary("failures = 0\nfailures = 4\n", "failures")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--folder", str(tmp_path / "run")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_missing_rtl_fails(tmp_path, capsys):
    assert logic.main(["--rtl", str(tmp_path / "none.sv"), "--folder", str(tmp_path / "run")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_compile_error_fails(tmp_path, capsys):
    broken = tmp_path / "clockgen.sv"
    broken.write_text(open(logic.RTL).read().replace("endmodule", ""))
    assert logic.main(["--rtl", str(broken), "--folder", str(tmp_path / "run")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_simulation_without_summary_fails(tmp_path, monkeypatch, capsys):
    # a testbench that stops before its summary
    bench = tmp_path / "short_tb.sv"
    bench.write_text("module short_tb;\n  initial begin\n    $display(\"short_tb: stopped early\");\n"
                     "    $finish;\n  end\nendmodule\n")
    monkeypatch.setattr(logic, "BENCHES", (("failures", "short_tb", str(bench)),))
    assert logic.main(["--folder", str(tmp_path / "run")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_fatal_simulation_fails(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "fatal_tb.sv"
    bench.write_text("module fatal_tb;\n  initial begin\n    $display(\"failures = 0\");\n"
                     "    $fatal(1, \"stopped\");\n  end\nendmodule\n")
    monkeypatch.setattr(logic, "BENCHES", (("failures", "fatal_tb", str(bench)),))
    assert logic.main(["--folder", str(tmp_path / "run")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_real_rtl_passes(tmp_path, capsys):
    status = logic.main(["--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert figures(out) == {"failures": 0, "unknown_outputs": 0}


def test_lost_nonoverlap_is_caught(tmp_path, capsys):
    os.makedirs(tmp_path / "rtl")
    shutil.copy(logic.RTL, tmp_path / "rtl" / "clockgen.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", FAULT], cwd=tmp_path, check=True)
    status = logic.main(["--rtl", str(tmp_path / "rtl" / "clockgen.sv"), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert figures(out)["failures"] > 0
    assert "phi2 rises 0.000 ns after phi1 falls" in out or "phi2 rises while phi1 is high" in out
    assert "phi2e does not fall before phi2" in out


def test_unreset_decision_is_caught(tmp_path, capsys):
    # the held decision left out of the reset leaves code unknown
    rtl = tmp_path / "clockgen.sv"
    text = open(logic.RTL).read()
    assert "decision <= 3'b000;" in text
    rtl.write_text(text.replace("decision <= 3'b000;", ""))
    status = logic.main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert figures(out)["unknown_outputs"] > 0
