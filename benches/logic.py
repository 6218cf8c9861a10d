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

# the hardened register with the kit's cell models; the decoder stays the testbenches' model
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
GATE_SOURCES = ["rtl/sel_decoder.sv"]
PORTS = {"clk": "input", "reset": "input", "write": "input", "select[1:0]": "input", "sel[1:0]": "output"}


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


def netlist_ports(text, module="sel_register"):
    """Ports of a module in a flat Verilog netlist, as name (name[msb:lsb] for a bus) to direction."""
    header = re.search(rf"^module\s+{module}\s*\((.*?)\);(.*?)^endmodule", text, re.MULTILINE | re.DOTALL)
    if header is None:
        raise BenchError(f"no module {module} in the netlist")
    names = [name.strip() for name in header.group(1).split(",")]
    declared = {}
    for direction, bus, name in re.findall(r"^\s*(input|output|inout)\s+(\[\d+:\d+\])?\s*(\w+)\s*;",
                                           header.group(2), re.MULTILINE):
        declared[name] = (name + bus, direction)
    if not all(re.fullmatch(r"\w+", name) for name in names) or sorted(names) != sorted(declared):
        raise BenchError(f"garbled port list of {module}: {header.group(1).strip()}")
    return dict(declared[name] for name in names)


def simulate(root, bench, top, folder, sources=None):
    image = Path(folder) / f"{top}.vvp"
    sources = [str(Path(root) / name) for name in (sources or SOURCES) + [bench]]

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


def gates(netlist, root=ROOT, folder=None, models=CELL_MODELS):
    """Both testbenches on the flow's final netlist; gate_failures counts failed checks and wrong or unknown bits."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"missing netlist: {netlist}")
    ports = netlist_ports(netlist.read_text())
    if ports != PORTS:
        raise BenchError(f"the final netlist has ports {ports}, expected {PORTS}")

    folder = Path(folder or Path(root) / "build" / "logic_gates")
    folder.mkdir(parents=True, exist_ok=True)
    cells = [str(Path(models) / name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    sources = [str(netlist.resolve()), *cells] + GATE_SOURCES

    total = 0
    for name, (bench, top) in BENCHES.items():
        total += read_count(simulate(root, bench, top, folder, sources), name)
    print(f"gate_failures = {total}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--netlist":
            gates(sys.argv[2])
        else:
            main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
