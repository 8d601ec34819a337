"""Sequencer RTL tests in Icarus."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

TESTBENCH = r"""
`timescale 1ns / 1ps
module testbench;
    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic [5:0] burst_len = 6'd0;
    logic run_clock = 1'b1;
    wire pd, int_reset, data_valid;
    int cycle = 0;

    sequencer dut (.*);

    always #2 if (run_clock) clk = ~clk;
    always @(posedge clk) cycle++;

    // Flag any unknown output once the pins have been driven for 1 ns
    always @(pd, int_reset, data_valid, posedge clk)
        if ($time >= 2 && (pd === 1'bx || int_reset === 1'bx || data_valid === 1'bx
                          || pd === 1'bz || int_reset === 1'bz || data_valid === 1'bz))
            $display("UNKNOWN at %0t: pd %b int_reset %b data_valid %b", $time, pd, int_reset, data_valid);

    // Run one burst and report its phase lengths in CLK cycles
    task automatic burst(input int length, input real offset);
        int start, powered, released, valid, finished;
        burst_len = length;
        @(posedge clk);
        #(offset) enable = 1'b1;
        start = cycle;
        @(negedge pd) powered = cycle;
        @(negedge int_reset) released = cycle;
        @(posedge data_valid) valid = cycle;

        // Change burst_len once the burst has read it
        repeat (9) @(posedge clk);
        burst_len = ~burst_len;
        @(negedge data_valid) finished = cycle;
        #0.1;
        $display("BURST %0d wake %0d bias %0d settle %0d valid %0d end_pd %b end_reset %b",
                 length, valid - start, released - powered, valid - released,
                 finished - valid, pd, int_reset);
        repeat (40) @(posedge clk);
        $display("REST %0d pd %b data_valid %b", length, pd, data_valid);
        enable = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // Drive the pins from unknown after time 0, as at power-on, so that the
    // flops see the reset edge while their clock is gated off
    initial begin
        #1 rst_n = 1'b0;
        enable = 1'b0;
        #4 rst_n = 1'b1;
        #10;
        burst(0, 0.5);
        burst(5, 3.5);
        burst(63, 1.0);

        // Drop enable in each phase and stop the clock on the same edge
        for (int phase = 0; phase < 4; phase++) begin
            enable = 1'b1;
            repeat (2 + 30 * phase + 40 * (phase == 3)) @(posedge clk);
            #0.3 run_clock = 1'b0;
            enable = 1'b0;
            #0.1 $display("DROP %0d pd %b int_reset %b data_valid %b", phase, pd, int_reset, data_valid);
            #50 run_clock = 1'b1;
            repeat (4) @(posedge clk);
        end

        // Hold rst_n low with enable high
        enable = 1'b1;
        rst_n = 1'b0;
        repeat (100) @(posedge clk);
        $display("HELD pd %b data_valid %b", pd, data_valid);
        $display("DONE");
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def transcript(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequencer")
    bench = folder / "testbench.sv"
    bench.write_text(TESTBENCH)
    model = folder / "sg13g2_lgcp_1.v"

    # Take the clock-gate cell and its latch primitive from the kit
    udp = (KIT_VERILOG / "sg13g2_udp.v").read_text()
    cells = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    latch = udp[udp.index("primitive ihp_latch "):]
    latch = latch[:latch.index("endprimitive") + len("endprimitive")]
    gate = cells[cells.index("module sg13g2_lgcp_1 "):]
    gate = gate[:gate.index("endmodule") + len("endmodule")]
    model.write_text("`timescale 1ns / 10ps\n" + latch + "\n" + gate + "\n")

    print("compiling the sequencer with Icarus")
    image = folder / "testbench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "testbench", "-o", str(image), str(bench),
                    str(ROOT / "rtl/sequencer.sv"), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True, timeout=60)
    print(result.stdout)
    assert "DONE" in result.stdout
    return result.stdout.splitlines()


def fields(line):
    words = line.split()
    return dict(zip(words[2::2], words[3::2]))


def test_no_unknown_output(transcript):
    assert not [line for line in transcript if line.startswith("UNKNOWN")]


@pytest.mark.parametrize("length", [0, 5, 63])
def test_burst_phases(transcript, length):
    line = next(line for line in transcript if line.startswith(f"BURST {length} "))
    found = fields(line)
    assert int(found["bias"]) == 40
    assert int(found["settle"]) == 32
    assert int(found["valid"]) == 64 * (length + 1)
    assert 74 <= int(found["wake"]) <= 76
    assert found["end_pd"] == "1" and found["end_reset"] == "1"


@pytest.mark.parametrize("length", [0, 5, 63])
def test_no_restart_while_enable_high(transcript, length):
    line = next(line for line in transcript if line.startswith(f"REST {length} "))
    assert fields(line) == {"pd": "1", "data_valid": "0"}


@pytest.mark.parametrize("phase", range(4))
def test_enable_low_without_clock(transcript, phase):
    line = next(line for line in transcript if line.startswith(f"DROP {phase} "))
    assert fields(line) == {"pd": "1", "int_reset": "1", "data_valid": "0"}


def test_rst_n_holds_power_down(transcript):
    line = next(line for line in transcript if line.startswith("HELD "))
    words = line.split()
    assert dict(zip(words[1::2], words[2::2])) == {"pd": "1", "data_valid": "0"}
