import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).with_name("tb_clockgen_ctrl.sv")


def test_controller_around_the_loop_stand_in(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), *sources, str(BENCH)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    cases = re.search(r"^cases = (\d+)$", run.stdout, re.M)
    assert failures and cases, run.stdout
    assert int(failures[1]) == 0, "\n".join(re.findall(r"^FAIL .*$", run.stdout, re.M))
    assert int(cases[1]) == 9
