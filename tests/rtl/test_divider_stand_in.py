import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# fb period in clock periods: N = 10 preset in reset, n moved to 14 while counting, then preset again to 14
BENCH = """`timescale 1ps/1ps
module tb;
  logic clk = 0, rst_b;
  logic [3:0] n = 4'd2;
  wire fb;
  realtime last = 0;
  model_divider #(.DELAY(0)) divider (.clk(clk), .rst_b(rst_b), .n(n), .fb(fb));
  always #500 clk = ~clk;
  always @(posedge fb) begin
    if (last > 0) $display("period %0d", int'(($realtime - last) / 1000.0));
    last = $realtime;
  end
  initial begin
    rst_b = 0;
    #3100 rst_b = 1;
    #40000 n = 4'd6;
    #40000 rst_b = 0;
    last = 0;
    #3000 rst_b = 1;
    #60000 $finish;
  end
endmodule
"""


def periods(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    source = tmp_path / "tb.sv"
    source.write_text(BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "stand_ins.sv"), str(source)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return [int(value) for value in re.findall(r"^period (\d+)$", run.stdout, re.M)]


def test_divider_takes_n_only_in_reset(tmp_path):
    found = periods(tmp_path)
    running = found.count(10)
    assert running >= 7 and found == [10] * running + [14] * (len(found) - running) and len(found) - running >= 3, found
