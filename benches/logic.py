import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "failures": ("benches/sel_logic_tb.sv", "sel_logic_tb"),
    "unknown_outputs": ("benches/sel_reset_tb.sv", "sel_reset_tb"),
}
# the register and decoder of either width, as both testbenches instantiate them
PATH = "benches/sel_path.sv"

# the hardened register with the kit's cell models; the decoder stays the testbenches' model
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


class Select:
    """The register and decoder model of a channel count, and the testbenches' BITS."""

    def __init__(self, channels):
        if channels not in (4, 8):
            raise ValueError(f"no select logic of {channels} channels")
        self.bits = channels.bit_length() - 1
        suffix = "8" if channels == 8 else ""
        self.register = f"sel_register{suffix}"
        self.decoder = f"rtl/sel_decoder{suffix}.sv"
        self.sources = [self.decoder, f"rtl/{self.register}.sv"]
        msb = self.bits - 1
        self.ports = {"clk": "input", "reset": "input", "write": "input", f"select[{msb}:0]": "input",
                      f"sel[{msb}:0]": "output"}


FOUR = Select(4)
SOURCES = FOUR.sources
PORTS = FOUR.ports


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


def simulate(root, bench, top, folder, sources=None, bits=2):
    image = Path(folder) / f"{top}.vvp"
    sources = [str(Path(root) / name) for name in (sources or SOURCES) + [PATH, bench]]

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-P", f"{top}.BITS={bits}", "-o", str(image), *sources],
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


def main(root=ROOT, folder=None, select=FOUR):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or Path(root) / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (bench, top) in BENCHES.items():
        figures[name] = read_count(simulate(root, bench, top, folder, select.sources, select.bits), name)

    for name, value in figures.items():
        print(f"{name} = {value}")


def gates(netlist, root=ROOT, folder=None, models=CELL_MODELS, select=FOUR):
    """Both testbenches on the flow's final netlist; gate_failures counts failed checks and wrong or unknown bits."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"missing netlist: {netlist}")
    ports = netlist_ports(netlist.read_text(), select.register)
    if ports != select.ports:
        raise BenchError(f"the final netlist has ports {ports}, expected {select.ports}")

    folder = Path(folder or Path(root) / "build" / f"logic_gates_{select.register}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = [str(Path(models) / name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    sources = [str(netlist.resolve()), *cells, select.decoder]

    total = 0
    for name, (bench, top) in BENCHES.items():
        total += read_count(simulate(root, bench, top, folder, sources, select.bits), name)
    print(f"gate_failures = {total}")


def arguments(argv):
    """([--channels 4|8] [--netlist FILE] | [ROOT]) as (select, netlist, root)."""
    select, netlist, root = FOUR, None, ROOT
    words = list(argv)
    while words:
        word = words.pop(0)
        if word in ("--channels", "--netlist") and not words:
            raise BenchError(f"{word} needs a value")
        if word == "--channels":
            try:
                select = Select(int(words.pop(0)))
            except ValueError as error:
                raise BenchError(str(error)) from None
        elif word == "--netlist":
            netlist = words.pop(0)
        elif word.startswith("-") or root != ROOT:
            raise BenchError(f"unknown argument {word}")
        else:
            root = Path(word)
    return select, netlist, root


if __name__ == "__main__":
    try:
        select, netlist, root = arguments(sys.argv[1:])
        if netlist:
            gates(netlist, select=select)
        else:
            main(root, select=select)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
