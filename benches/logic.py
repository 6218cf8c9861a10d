import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sel_decoder.sv", "rtl/sel_register.sv"]
BENCHES = {
    "failures": ("benches/sel_logic_tb.sv", "sel_logic_tb"),
    "unknown_outputs": ("benches/sel_reset_tb.sv", "sel_reset_tb"),
}


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count printed as 'name = N' by a testbench that ran to its end."""
    figures = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(figures) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(figures)}")
    if not re.fullmatch(r"\d+", figures[0].strip()):
        raise BenchError(f"garbled count: {name} = {figures[0]}")

    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    if len(checks) != 1 or int(checks[0]) == 0:
        raise BenchError("the testbench made no checks")

    return int(figures[0])


def simulate(root, bench, top, folder):
    image = Path(folder) / f"{top}.vvp"
    sources = [str(Path(root) / name) for name in SOURCES + [bench]]

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (Path(folder) / f"{top}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "timeout")):
            print(f"{top}: {line}", file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with code {run.returncode} on {bench}:\n{run.stderr}")
    return run.stdout


def main(root=ROOT, folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or Path(root) / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (bench, top) in BENCHES.items():
        figures[name] = read_count(simulate(root, bench, top, folder), name)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
