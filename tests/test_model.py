import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "biesd2.sv"
TONE_TB = ROOT / "model" / "tone_tb.sv"


def compile_and_run(folder, sources, *plusargs):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, sources)], cwd=folder,
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(folder / "model.vvp"), *plusargs], cwd=folder, check=True,
                          capture_output=True, text=True).stdout


def tone_bits(tmp_path, name, parameters, *plusargs):
    """Bits of model/tone_tb.sv with these defparams, as a string of 0 and 1."""
    folder = tmp_path / name
    folder.mkdir()
    lines = [f"defparam tb.dut.{key} = {value};" for key, value in parameters.items()]
    (folder / "params.sv").write_text("module biesd2_params;\n" + "\n".join(lines) + "\nendmodule\n")
    compile_and_run(folder, [MODEL, TONE_TB, folder / "params.sv"], *plusargs)
    bits = (folder / "bits.txt").read_text().split()
    assert set(bits) <= {"0", "1"}
    return "".join(bits)


def mean_fs(bits):
    return (2 * bits.count("1") - len(bits)) / len(bits)


QUIET = {"NOISE_WHITE": 0.0, "NOISE_FLICKER": 0.0}


def test_chop_low_ignores_the_chop_parameters(tmp_path):
    record = ("+cycles=2048", "+tone_bin=3", "+amplitude=0.5")
    noisy = {"SEED": 3, "NOISE_FLICKER": 30e-6}
    plain = tone_bits(tmp_path, "plain", noisy, *record)
    assert tone_bits(tmp_path, "low", {**noisy, "CHOP_SUPPRESSION": 0.5, "CHOP_RESIDUAL": 0.01}, *record,
                     "+chop=0") == plain
    assert tone_bits(tmp_path, "high", {**noisy, "CHOP_SUPPRESSION": 0.5, "CHOP_RESIDUAL": 0.01}, *record,
                     "+chop=1") != plain


@pytest.mark.parametrize("residual", [9e-3, -9e-3])
def test_chopped_residual_offset_moves_the_mean(tmp_path, residual):
    # 9 mV is 1% of the 0.9 V full scale
    record = ("+cycles=4096", "+dc=0.05", "+chop=1")
    reference = mean_fs(tone_bits(tmp_path, "reference", {**QUIET, "CHOP_RESIDUAL": 0.0}, *record))
    shifted = mean_fs(tone_bits(tmp_path, "shifted", {**QUIET, "CHOP_RESIDUAL": residual}, *record))
    assert reference == pytest.approx(0.05, abs=2e-3)
    assert shifted - reference == pytest.approx(residual / 0.9, abs=2e-3)


def test_bad_chop_plusarg_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        tone_bits(tmp_path, "bad", QUIET, "+cycles=16", "+chop=2")


# Two copies of the model with the same seed draw the same noise, one chopped, one not. Each
# cycle's input noise is printed a nanosecond after the falling clock edge, where it is sampled.
CHOP_TB = """`timescale 1ns / 1ps
module chop_tb;
    real vinp = 0.8, vinn = 0.8, vrefp = 1.25, vrefn = 0.35;
    logic clk = 1'b0;
    logic pd = 1'b1;
    wire chopped_out, chopped_outb, plain_out, plain_outb;

    biesd2 #(.NOISE_WHITE(0.0), .NOISE_FLICKER(1e-3), .CHOP_SUPPRESSION(0.25), .CHOP_RESIDUAL(0.0), .SEED(4)) chopped (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .clk(clk), .pd(pd), .chop(1'b1),
        .dout(chopped_out), .doutb(chopped_outb));
    biesd2 #(.NOISE_WHITE(0.0), .NOISE_FLICKER(1e-3), .CHOP_SUPPRESSION(0.25), .CHOP_RESIDUAL(0.0), .SEED(4)) plain (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .clk(clk), .pd(pd), .chop(1'b0),
        .dout(plain_out), .doutb(plain_outb));

    always #250 clk = ~clk;

    // pd rises while swap is high, between clock edges
    initial begin
        #1100 pd = 1'b0;
        #20000 @(posedge chopped.swap);
        #300 $display("before %0d", chopped.swap);
        pd = 1'b1;
        #1 $display("cleared %0d", chopped.swap);
        #5000 pd = 1'b0;
        #20000 $finish;
    end

    always @(negedge clk) begin
        #1;
        $display("cycle %0d %0d %0d %0d %.12e %.12e", pd, chopped.swap, plain.swap, chopped.rst,
                 chopped.x_sampled - (vinp - vinn), plain.x_sampled - (vinp - vinn));
    end

    always @(posedge clk)
        #10 $display("swap %0d %0d %0d %0d", pd, chopped.rst, chopped.preset, chopped.swap);
endmodule
"""


def chop_record(tmp_path):
    (tmp_path / "chop_tb.sv").write_text(CHOP_TB)
    out = compile_and_run(tmp_path, [MODEL, tmp_path / "chop_tb.sv"])
    cycles, swaps = [], []
    for line in out.splitlines():
        fields = line.split() or [""]
        if fields[0] == "swap":
            swaps.append(tuple(int(field) for field in fields[1:5]))
        elif fields[0] in ("before", "cleared"):
            swaps.append((fields[0], int(fields[1])))
        elif fields[0] == "cycle":
            cycles.append((int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), float(fields[5]),
                           float(fields[6])))
    assert len(cycles) > 80
    return cycles, swaps


def test_chopped_flicker_is_modulated_and_scaled(tmp_path):
    cycles, _ = chop_record(tmp_path)
    running = [cycle for cycle in cycles if not cycle[0] and not cycle[3]]
    assert len(running) > 60
    for _, swap, _, _, chopped, plain in running:
        assert chopped == pytest.approx(plain * ((-1.0 if swap else 1.0) + 0.25), rel=1e-9, abs=1e-15)
    assert {cycle[1] for cycle in running} == {0, 1}
    assert all(cycle[5] != 0.0 for cycle in running)


def test_chop_state_toggles_each_cycle_and_clears_in_power_down(tmp_path):
    cycles, swaps = chop_record(tmp_path)
    assert all(cycle[2] == 0 for cycle in cycles)
    assert ("before", 1) in swaps and ("cleared", 0) in swaps
    edges = [entry for entry in swaps if entry[0] not in ("before", "cleared")]
    assert all(swap == 0 for pd, _, _, swap in edges if pd)
    # two stretches with pd low; in each, swap is low until the latch preset ends, rises at the
    # next rising edge, one after rst falls, and then toggles at every rising edge
    stretches, current = [], []
    for pd, rst, preset, swap in edges:
        if pd:
            if current:
                stretches.append(current)
            current = []
        else:
            current.append((rst, preset, swap))
    stretches.append(current)
    assert len(stretches) == 2
    for stretch in stretches:
        released = [rst for rst, _, _ in stretch].index(0)
        first = [swap for _, _, swap in stretch].index(1)
        assert first == released + 1
        assert all(swap == 0 for _, preset, swap in stretch if preset)
        assert all(stretch[k][2] != stretch[k + 1][2] for k in range(first, len(stretch) - 1))
        assert len(stretch) - first > 20
