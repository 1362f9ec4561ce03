# ==============================================================
# test_verilog.py  Functional model under Icarus Verilog
# ==============================================================

import shutil
import subprocess

import pytest

from uglift.views import verilog

TESTBENCH = """\
`timescale 1ns/1ps
`default_nettype none

module tb;
    reg  A;
    wire X;
    wire VDDL = 1'b1;
    wire VDDH = 1'b1;
    wire VSS  = 1'b0;

    lsup_x1 dut (.A(A), .X(X), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS));

    initial begin
        A = 1'b0;
        #1 $display("A=%b X=%b", A, X);
        A = 1'b1;
        #1 $display("A=%b X=%b", A, X);
        $finish;
    end
endmodule
"""


def _run(*command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_model_follows_input(tmp_path):
    model = verilog.write("lsup_x1", tmp_path / "lsup_x1.v")
    (tmp_path / "tb.v").write_text(TESTBENCH)

    parse = _run("iverilog", "-Wall", "-o", "/dev/null", str(model))
    assert parse.returncode == 0, parse.stderr

    compiled = _run("iverilog", "-o", str(tmp_path / "tb.vvp"), str(model), str(tmp_path / "tb.v"))
    assert compiled.returncode == 0, compiled.stderr
    run = _run("vvp", "-n", str(tmp_path / "tb.vvp"))
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if line.startswith("A=")]
    assert lines == ["A=0 X=0", "A=1 X=1"]


def test_unknown_cell(tmp_path):
    with pytest.raises(KeyError, match="unknown cell 'nocell'"):
        verilog.write("nocell", tmp_path / "nocell.v")
