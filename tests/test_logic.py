import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import logic  # noqa: E402


def test_reset_test_passes_and_fails_on_an_unknown_ring(tmp_path):
    program = logic.build("tb_reset", str(tmp_path))
    count, _ = logic.run(program, str(tmp_path), [])
    assert count == 0
    count, log = logic.run(program, str(tmp_path), ["+ring_x"])
    assert count == 64
    assert "unknown at the reset time" in log


def test_compile_error_gives_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + [str(broken)])
    assert logic.main([]) == 1
    assert "failures =" not in capsys.readouterr().out


def compiled(tmp_path, name, body):
    bench = tmp_path / (name + ".sv")
    bench.write_text("module %s; initial %s endmodule\n" % (name, body))
    program = str(tmp_path / (name + ".vvp"))
    assert os.system("iverilog -g2012 -o %s %s" % (program, bench)) == 0
    return program


def test_missing_count_line_fails(tmp_path):
    program = compiled(tmp_path, "silent", "$display(\"nothing\");")
    with pytest.raises(logic.BenchError):
        logic.run(program, str(tmp_path), [])


def test_fatal_run_fails(tmp_path):
    program = compiled(tmp_path, "fatal", "begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end")
    with pytest.raises(logic.BenchError):
        logic.run(program, str(tmp_path), [])
