import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class IcarusError(RuntimeError):
    pass


def run_testbench(testbench, folder):
    """Compile the controller's RTL with testbench in Icarus, run it in folder and return what it printed. The
    output is kept beside the image in a log of the testbench's name."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise IcarusError(f"{tool} is not installed")
    testbench = Path(testbench)
    image = Path(folder) / f"{testbench.stem}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), *sources, str(testbench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise IcarusError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    Path(folder, f"{testbench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise IcarusError(f"vvp failed (exit {run.returncode}): {run.stderr.strip()}")
    return run.stdout
