"""Tests of the pointer logic testbenches and their reading"""

import pytest

from homad import dwa_logic
from homad.dwa_logic import BenchError, parse


def test_parse_reads_counts():
    text = "dwa_tb: reset\nchecks = 70601\nfailures = 3\n"
    assert parse(text, "failures", "checks") == 3
    assert parse("unknown_outputs = 0\n", "unknown_outputs", None) == 0


@pytest.mark.parametrize("text", [
    "checks = 10\n",                              # no figure
    "checks = 10\nfailures = 0\nfailures = 0\n",  # twice
    "checks = 10\nfailures = x\n",                # garbled
    "checks = 10\nfailures = -1\n",               # not a count
    "checks = 0\nfailures = 0\n",                 # nothing checked
    "",
])
def test_parse_refuses_bad_output(text):
    with pytest.raises(BenchError):
        parse(text, "failures", "checks")


def mutant(tmp_path, old, new):
    source = dwa_logic.RTL.read_text()
    assert old in source
    path = tmp_path / "dwa.sv"
    path.write_text(source.replace(old, new))
    return path


def test_logic_as_built_passes(tmp_path):
    assert dwa_logic.run("dwa_tb", dwa_logic.RTL, tmp_path) == ("failures", 0)
    assert dwa_logic.run("dwa_reset_tb", dwa_logic.RTL, tmp_path) == ("unknown_outputs", 0)


@pytest.mark.parametrize("bench, old, new", [
    ("dwa_tb", "{start, start} << used[1:0];", "{ptr, ptr} << count[1:0];"),  # pointer from the live code
    ("dwa_tb", "if (!ph2)", "if (ph2)"),                                     # SEL open in PH2
    ("dwa_reset_tb", "dout <= 3'd0;", "dout <= dout;"),                       # output left out of reset
])
def test_slip_is_caught(tmp_path, bench, old, new):
    name, value = dwa_logic.run(bench, mutant(tmp_path, old, new), tmp_path)
    assert value > 0


def test_broken_source_fails(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "")
    with pytest.raises(BenchError):
        dwa_logic.run("dwa_tb", rtl, tmp_path)
