# =============================================================================
# test_deser2.py               rx_deser2 in Icarus against a bit-level model
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from rx.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "rx_deser2.sv"
GROUP_BITS = 8
WORD_BITS = 16


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

def group_lines(bits, run):
    even = "".join(str(bits[2 * i]) for i in (3, 2, 1, 0))
    odd = "".join(str(bits[2 * i + 1]) for i in (3, 2, 1, 0))
    return [f"    d_even = 4'b{even}; d_odd = 4'b{odd}; run = 1'b{run};",
            "    #2 wclk = 1'b1; #2 wclk = 1'b0;"]


def bench_text(slip, bursts):
    """Each burst is a list of 8-bit groups. run is low at the last group's
    wclk edge, as the gate's open flag is, and high again before the next."""
    lines = ["`timescale 1ns / 1ps",
             "module tb;",
             "  logic wclk = 1'b0, rst_n = 1'b1, run = 1'b0;",
             "  logic [3:0] slip, d_even = '0, d_odd = '0;",
             "  logic [15:0] word;",
             "  logic word_valid, last_valid;",
             "  rx_deser2 dut (.*);",
             "  initial begin",
             f"    slip = 4'd{slip};",
             "    #1 rst_n = 1'b0; #1 rst_n = 1'b1;",
             "    last_valid = word_valid;"]
    for groups in bursts:
        lines.append("    run = 1'b1; #5;")
        for index, group in enumerate(groups):
            lines += group_lines(group, 0 if index == len(groups) - 1 else 1)
        lines.append("    #5;")
    lines += ["    $display(\"end\");",
              "    $finish;",
              "  end",
              "  always @(word_valid) begin",
              "    if ($time > 2 && word_valid !== last_valid) $display(\"word %b %b\", word_valid, word);",
              "    last_valid = word_valid;",
              "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def run_icarus(folder, slip, bursts):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be installed to test rx_deser2")
    bench = folder / "tb.sv"
    bench.write_text(bench_text(slip, bursts))
    image = folder / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "tb", "-o", str(image), str(SOURCE), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True)
    return parse_words(result.stdout)


def parse_words(text):
    lines = text.splitlines()
    if "end" not in lines:
        raise ValueError("the simulation did not reach its end")
    words = []
    for line in lines:
        if not line.startswith("word "):
            continue
        _, valid, bits = line.split()
        if set(valid + bits) - set("01"):
            raise ValueError(f"unknown output: {line}")
        words.append(int(bits, 2))
    return words


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def split_groups(bits):
    return [bits[i:i + GROUP_BITS] for i in range(0, len(bits), GROUP_BITS)]


def expected_words(slip, bursts):
    """Bit 0 of a word is stream bit slip of its burst, and so on."""
    words = []
    for groups in bursts:
        stream = [bit for group in groups for bit in group][slip:]
        for start in range(0, len(stream) - WORD_BITS + 1, WORD_BITS):
            words.append(sum(bit << i for i, bit in enumerate(stream[start:start + WORD_BITS])))
    return words


def reads(group_counts, seed=0x5A):
    bits = prbs7(GROUP_BITS * sum(group_counts), state=seed)
    groups = split_groups(bits)
    bursts, used = [], 0
    for count in group_counts:
        bursts.append(groups[used:used + count])
        used += count
    return bursts


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("slip", [4, 5, 6])
def test_isolated_seamless_isolated_reads(tmp_path, slip):
    # an isolated BL16 read has three groups and a seamless pair five
    bursts = reads([3, 5, 3])
    words = run_icarus(tmp_path, slip, bursts)
    assert words == expected_words(slip, bursts)
    assert len(words) == 4


@pytest.mark.parametrize("slip", [0, 8])
def test_slip_at_both_ends_of_the_window(tmp_path, slip):
    bursts = reads([3, 3])
    assert run_icarus(tmp_path, slip, bursts) == expected_words(slip, bursts)


def test_word_starts_at_the_slip_bit(tmp_path):
    # one set bit in the stream shows where bit 0 of the word comes from
    bits = [0] * 24
    bits[5] = 1
    assert run_icarus(tmp_path, 5, [split_groups(bits)]) == [1]
    assert run_icarus(tmp_path, 4, [split_groups(bits)]) == [2]


def test_model_catches_a_word_one_bit_late():
    bursts = reads([3])
    assert expected_words(5, bursts) != expected_words(6, bursts)


def test_parse_rejects_unknown_outputs():
    with pytest.raises(ValueError):
        parse_words("word 1 00000000x0000000\nend\n")


def test_parse_rejects_a_truncated_run():
    with pytest.raises(ValueError):
        parse_words("word 1 0000000000000001\n")
