import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("march", ROOT / "tb" / "march.py")
march = importlib.util.module_from_spec(specification)
specification.loader.exec_module(march)

SMALL = {"CLK": "input", "WEB": "input", "DIN0": "input", "DIN1": "input", "DOUT0": "output",
         "DOUT1": "output", "VDD": "supply", "VSS": "supply"}


def case(name):
    return (CASES / name).read_text()


def leaf_blocks():
    return "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in ("luzel_control", "luzel_data_io"))


# NETLIST DIRECTIONS

def test_small_macro_directions():
    assert march.port_directions(case("march_macro.sp"), case("march_blocks.sp")) == SMALL


def test_inverter_typed_backwards_makes_dout_an_input():
    found = march.port_directions(case("march_macro.sp"), case("march_blocks_swapped.sp"))
    assert found["DOUT0"] == found["DOUT1"] == "input"
    assert found["DIN0"] == "input"


def test_macro_directions():
    found = march.port_directions((ROOT / "cells" / "luzel.sp").read_text(), leaf_blocks())
    assert len(found) == 41
    assert [name for name, direction in found.items() if direction == "output"] == [f"DOUT{bit}" for bit in range(16)]
    assert [name for name, direction in found.items() if direction == "supply"] == ["VDD", "VSS"]
    assert found["CLK"] == found["ADDR3"] == found["DIN15"] == "input"


def test_signal_pin_into_a_missing_block_fails():
    blocks = case("march_blocks.sp").replace(".subckt small_io", ".subckt other_io")
    with pytest.raises(march.BenchError, match="DIN0 runs to small_io"):
        march.port_directions(case("march_macro.sp"), blocks)


def test_empty_block_netlist_fails():
    with pytest.raises(march.BenchError, match="no subckt"):
        march.port_directions(case("march_macro.sp"), "")


def test_missing_top_fails():
    with pytest.raises(march.BenchError, match="subckt luzel is missing"):
        march.port_directions(case("march_blocks.sp"), case("march_blocks.sp"))


def test_unclosed_subckt_fails():
    with pytest.raises(march.BenchError, match="no .ends"):
        march.port_directions(case("march_macro.sp"), case("march_blocks.sp").rsplit(".ends", 1)[0])


def test_pin_count_mismatch_fails():
    blocks = case("march_blocks.sp").replace("xweb WEB WEN VDD VSS small_inverter", "xweb WEB WEN VDD small_inverter")
    with pytest.raises(march.BenchError, match="3 nodes to small_inverter"):
        march.port_directions(case("march_macro.sp"), blocks)


# MODEL PORTS AND COMPARISON

def test_matching_model_passes(tmp_path):
    assert march.compare_ports(SMALL, march.model_directions(CASES / "march_model.sv", tmp_path)) == []


def test_project_model_matches_transistor_macro(tmp_path):
    macro = march.port_directions((ROOT / "cells" / "luzel.sp").read_text(), leaf_blocks())
    assert march.compare_ports(macro, march.model_directions(march.MODEL, tmp_path)) == []


def test_swapped_model_direction_fails(tmp_path):
    problems = march.compare_ports(SMALL, march.model_directions(CASES / "march_model_swapped.sv", tmp_path))
    assert problems == ["DOUT0 is output in the macro and input in the model",
                        "DOUT1 is output in the macro and input in the model"]


def test_swapped_netlist_direction_fails(tmp_path):
    macro = march.port_directions(case("march_macro.sp"), case("march_blocks_swapped.sp"))
    problems = march.compare_ports(macro, march.model_directions(CASES / "march_model.sv", tmp_path))
    assert len(problems) == 2 and all("input in the macro and output in the model" in line for line in problems)


def test_missing_model_port_fails(tmp_path):
    problems = march.compare_ports(SMALL, march.model_directions(CASES / "march_model_missing.sv", tmp_path))
    assert problems == ["WEB (input) is a pin of the macro but not a port of the model"]


def test_model_without_power_pins_fails(tmp_path):
    problems = march.compare_ports(SMALL, march.model_directions(CASES / "march_model_no_power.sv", tmp_path))
    assert len(problems) == 2 and problems[0].startswith("VDD (supply)")


def test_extra_model_port_fails():
    model = {"CLK": "input", "WEB": "input", "DIN0": "input", "DIN1": "input", "DIN2": "input",
             "DOUT0": "output", "DOUT1": "output", "VDD": "inout", "VSS": "inout"}
    assert march.compare_ports(SMALL, model) == ["DIN2 is a port of the model but not a pin of the macro"]


def test_ascending_vector_fails(tmp_path):
    with pytest.raises(march.BenchError, match="ascending"):
        march.model_directions(CASES / "march_model_ascending.sv", tmp_path)


def test_unreadable_model_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module luzel (input wire CLK,\n")
    with pytest.raises(march.BenchError, match="Yosys"):
        march.model_directions(source, tmp_path)


# SIMULATION OUTPUT

def test_known_bench_output():
    # a fault not reported, an unknown verdict, a time-out, done before the last read, a verdict after done
    assert march.count_wrong_verdicts(case("march_bench_known.txt")) == 5


def test_all_right_bench_output():
    lines = [line for line in case("march_bench_known.txt").splitlines() if "verdict wrong" not in line]
    text = "\n".join(lines).replace("summary cases 7 wrong 5", "summary cases 2 wrong 0")
    assert march.count_wrong_verdicts(text) == 0


def test_garbled_bench_output_fails():
    with pytest.raises(march.BenchError, match="unreadable case line"):
        march.count_wrong_verdicts(case("march_bench_garbled.txt"))


@pytest.mark.parametrize("text", ["", "\n\n", "Segmentation fault\n"])
def test_empty_bench_output_fails(text):
    with pytest.raises(march.BenchError, match="ended before"):
        march.count_wrong_verdicts(text)


def test_cut_bench_output_fails():
    text = case("march_bench_known.txt").split("summary")[0]
    with pytest.raises(march.BenchError, match="ended before"):
        march.count_wrong_verdicts(text)


def test_summary_disagreement_fails():
    text = case("march_bench_known.txt").replace("summary cases 7 wrong 5", "summary cases 7 wrong 0")
    with pytest.raises(march.BenchError, match="disagrees"):
        march.count_wrong_verdicts(text)


def test_verdict_against_its_fields_fails():
    text = case("march_bench_known.txt").replace("fail 0 final 0 csb 1 cycles 323 accesses 320 margin 1 verdict wrong",
                                                 "fail 0 final 0 csb 1 cycles 323 accesses 320 margin 1 verdict right")
    with pytest.raises(march.BenchError, match="transition_up says right"):
        march.count_wrong_verdicts(text)


def test_bench_without_clean_case_fails():
    lines = [line for line in case("march_bench_known.txt").splitlines() if not line.startswith("case clean")]
    text = "\n".join(lines).replace("summary cases 7 wrong 5", "summary cases 6 wrong 5")
    with pytest.raises(march.BenchError, match="clean memory"):
        march.count_wrong_verdicts(text)


def test_known_reset_output():
    assert march.count_reset_unknowns(case("march_reset_known.txt")) == 5


def test_garbled_reset_output_fails():
    text = case("march_reset_known.txt").replace("start_unknown 3", "start_unknown three")
    with pytest.raises(march.BenchError, match="unreadable sample"):
        march.count_reset_unknowns(text)


def test_empty_reset_output_fails():
    with pytest.raises(march.BenchError, match="ended before"):
        march.count_reset_unknowns("")


def test_known_model_output():
    assert march.count_model_errors(case("march_model_known.txt")) == 1


def test_model_output_without_checks_fails():
    with pytest.raises(march.BenchError, match="disagrees"):
        march.count_model_errors("summary checks 0 wrong 0\nend of model test\n")


# WHOLE BENCH

def bench(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, "tb/march.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_bench_measures_project(tmp_path):
    result = bench(tmp_path, leaf_blocks())
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["bench_errors = 0", "reset_unknowns = 0"]


def test_bench_without_netlist_prints_nothing(tmp_path):
    result = bench(tmp_path, None)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_bench_with_swapped_netlist_prints_nothing(tmp_path):
    blocks = leaf_blocks().replace("XMP10 DOUT reset VDD VDD", "XMP10 reset DOUT VDD VDD")
    blocks = blocks.replace("XMN10 DOUT reset VSS VSS", "XMN10 reset DOUT VSS VSS")
    result = bench(tmp_path, blocks)
    assert result.returncode != 0
    assert "DOUT0 is input in the macro and output in the model" in result.stderr
    assert "=" not in result.stdout


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(march.BenchError, match="iverilog exited"):
        march.simulate(tmp_path, "broken", [source])


# TIMING CHECKS

def test_timing_violations_counted():
    text = ("ERROR: rtl/luzel.sv:140: timing violation: WEB changed 1.000 ns before CLK rose at 112.500 ns "
            "(setup 1.730 ns, hold -0.325 ns)\n       Time: 112500  Scope: luzel_tb.memory.check_inputs\n"
            "check late violations 1 expected 1 verdict right\n")
    assert march.count_timing_violations(text) == 1
    assert march.count_timing_violations(case("march_bench_known.txt")) == 0


def test_violations_counted_but_not_reported_fail():
    text = "check late_flagged violations 1 expected 1 verdict right\nsummary checks 1 wrong 0\nend of model test\n"
    with pytest.raises(march.BenchError, match="counted 1 timing violations and reported 0"):
        march.count_model_errors(text)


def test_wrong_violation_count_is_a_wrong_check():
    text = ("timing violation: CSB changed 0.300 ns before CLK rose at 10.000 ns (setup 1.690 ns, hold -0.246 ns)\n"
            "check late_flagged violations 1 expected 2 verdict wrong\nsummary checks 1 wrong 1\nend of model test\n")
    assert march.count_model_errors(text) == 1


def test_model_flags_late_inputs(tmp_path):
    text = march.simulate(tmp_path, "luzel_tb", [march.MODEL, march.BENCH / "luzel_tb.sv"])
    assert march.count_model_errors(text) == 0
    reports = [line for line in text.splitlines() if march.VIOLATION in line]
    assert [line.split(march.VIOLATION)[1].split()[0] for line in reports] == ["DIN[3]", "CSB", "WEB"]


def test_march_runs_raise_no_violation(tmp_path):
    march_text = march.simulate(tmp_path, "march_tb", [march.CONTROLLER, march.MODEL, march.BENCH / "march_tb.sv"])
    reset_text = march.simulate(tmp_path, "march_reset_tb",
                                [march.CONTROLLER, march.MODEL, march.BENCH / "march_reset_tb.sv"])
    assert march.count_timing_violations(march_text) == march.count_timing_violations(reset_text) == 0
    assert march.count_wrong_verdicts(march_text) == 0


def test_model_without_windows_fails_its_bench(tmp_path):
    source = march.MODEL.read_text()
    unchecked = re.sub(r"(parameter real \w+_(SETUP|HOLD)_NS\s*=\s*)-?[\d.]+", r"\g<1>0.0", source)
    assert unchecked.count("= 0.0") == 8
    model = tmp_path / "luzel_unchecked.sv"
    model.write_text(unchecked)
    text = march.simulate(tmp_path, "luzel_tb", [model, march.BENCH / "luzel_tb.sv"])
    assert march.count_model_errors(text) >= 3


HOLD_BENCH = """
`timescale 1ns / 1ps
module hold_tb;
    logic        clk = 1'b0, csb = 1'b1, web = 1'b1;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'h0000;
    wire  [15:0] dout;

    luzel #(.DIN_HOLD_NS(0.5)) memory (.CLK(clk), .CSB(csb), .WEB(web), .ADDR(addr), .DIN(din), .DOUT(dout));

    task automatic edge_then(input real after, input logic [15:0] data);
        #10 clk = 1'b1;
        #(after) din = data;
        #(10 - after) clk = 1'b0;
    endtask

    initial begin
        {csb, web, addr} = {1'b0, 1'b0, 4'd1};
        edge_then(0.2, 16'h0001);
        {addr, din} = {4'd2, 16'h0000};
        edge_then(0.6, 16'h0002);
        {web, addr} = {1'b1, 4'd1};
        edge_then(4.9, 16'h0000);
        $display("word1 %b", dout);
        addr = 4'd2;
        #10 clk = 1'b1;
        #4.9 $display("before_valid %b", dout);
        #0.2 $display("word2 %b", dout);
        $display("violations %0d", memory.violations);
        $finish;
    end
endmodule
"""


def test_positive_hold_is_checked_after_the_edge(tmp_path):
    bench = tmp_path / "hold_tb.sv"
    bench.write_text(HOLD_BENCH)
    text = march.simulate(tmp_path, "hold_tb", [march.MODEL, bench])
    values = dict(line.split() for line in text.splitlines() if line.split()[:1] in (["word1"], ["word2"],
                                                                                     ["before_valid"], ["violations"]))
    assert values == {"word1": "000000000000000x", "before_valid": "xxxxxxxxxxxxxxxx",
                      "word2": "0000000000000000", "violations": "1"}
    assert "timing violation: DIN[0] changed 0.200 ns after CLK" in text
