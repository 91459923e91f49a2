# =====================================================================
# netlist_sim.py         Routed sequencer netlist on the logic bench
# =====================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dhavo_seq.sv"
COUNTS = ("DHAVO_WAKE_CYCLES", "DHAVO_SLEEP_CYCLES")

MODULE = re.compile(r"^\s*module\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)^\s*endmodule",
                    re.DOTALL | re.MULTILINE)
OUTPUTS = re.compile(r"^\s*output\s+(?:wire\s+|reg\s+)?([^;]+);", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", re.DOTALL | re.MULTILINE)
PIN = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.DOTALL)
ALIAS = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.MULTILINE)
IFNONE_EDGE = re.compile(r"ifnone\s*\n\s*\((?:pos|neg)edge[^;]*=\s*\(([^)]*)\)\s*;\s*\n")


class SimError(Exception):
    pass


# ---------------------------------------------------------------------
# Cell models
# ---------------------------------------------------------------------

def model_copy(source, target):
    """The kit's models without their ifnone edge paths, all zero-delay.

    Icarus stops on them ("ifnone with an edge-sensitive path is not
    supported"). Every one is checked to carry zero delay, so leaving
    them out changes no behaviour in a run without timing.
    """
    text = source.read_text()
    delays = IFNONE_EDGE.findall(text)
    if not delays:
        raise SimError(f"{source}: no ifnone edge path found, so the copy would be untested")
    if any(set(re.split(r"[\s,]+", delay.strip())) != {"0.0"} for delay in delays):
        raise SimError(f"{source}: an ifnone edge path carries a delay")
    stripped = IFNONE_EDGE.sub("", text)
    if "ifnone" in stripped:
        raise SimError(f"{source}: an ifnone path is left that the copy does not cover")
    target.write_text(stripped)
    return len(delays)


def cell_outputs(models):
    outputs = {}
    for found in MODULE.finditer(models.read_text()):
        names = set()
        for declaration in OUTPUTS.findall(found.group(3)):
            names.update(name.strip() for name in declaration.split(","))
        outputs[found.group(1)] = names
    return outputs


# ---------------------------------------------------------------------
# Output gate of rx_valid
# ---------------------------------------------------------------------

def hierarchical(instance, pin):
    # an escaped name keeps its backslash and ends with a space
    return f"dut.{instance.strip()} .{pin}" if instance.startswith("\\") else f"dut.{instance}.{pin}"


def valid_gate(netlist, outputs):
    """The first cell with more than one input behind port rx_valid."""
    top = [found for found in MODULE.finditer(netlist.read_text()) if found.group(1) == "dhavo_seq"]
    if len(top) != 1:
        raise SimError(f"{netlist}: no single module dhavo_seq")
    body = top[0].group(3)

    aliases = {target: source for target, source in ALIAS.findall(body)}
    drivers = {}
    for cell, name, pins in INSTANCE.findall(body):
        if cell in ("module", "input", "output", "wire", "assign"):
            continue
        if cell not in outputs:
            raise SimError(f"{netlist}: cell {cell} of instance {name.strip()} has no model")
        connections = dict(PIN.findall(pins))
        inputs = [pin for pin in connections if pin not in outputs[cell] and connections[pin]]
        for pin in outputs[cell]:
            if connections.get(pin):
                drivers[connections[pin]] = (cell, name, inputs, connections)

    net, seen = "rx_valid", set()
    while True:
        while net in aliases and net not in drivers:
            net = aliases[net]
        if net in seen or net not in drivers:
            raise SimError(f"{netlist}: no driver found for net {net} behind rx_valid")
        seen.add(net)
        cell, name, inputs, connections = drivers[net]
        if len(inputs) != 1:
            return cell, name, inputs
        net = connections[inputs[0]]


# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

def default_counts(rtl):
    """The counts the flow built in, as defines for the bench."""
    text = rtl.read_text()
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^\s*`define\s+{name}\s+([0-9]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimError(f"{rtl}: no single `define {name}")
        counts[name] = int(found[0])
    return counts


def run(netlist, models, work):
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise SimError(f"no routed netlist at {netlist}")
    work.mkdir(parents=True, exist_ok=True)
    cells = work / "sg13g2_stdcell_icarus.v"
    removed = model_copy(models / "sg13g2_stdcell.v", cells)
    cell, name, inputs = valid_gate(netlist, cell_outputs(cells))
    terms = "{" + ",".join(hierarchical(name, pin) for pin in inputs) + "}"
    counts = default_counts(RTL)
    print(f"# rx_valid gate {name.strip()} ({cell}), inputs {', '.join(inputs)}; "
          f"{removed} zero-delay ifnone paths left out of the models; "
          f"WAKE_CYCLES {counts['DHAVO_WAKE_CYCLES']}, SLEEP_CYCLES {counts['DHAVO_SLEEP_CYCLES']}")

    defines = ["-DNETLIST", f"-DVALID_TERMS={terms}", *(f"-D{name}={value}" for name, value in counts.items())]
    sources = [str(netlist), str(cells), str(models / "sg13g2_udp.v")]
    bench = run_bench("dhavo_seq_tb", ("checks", "failures"), defines, sources, work)
    reset = run_bench("dhavo_seq_reset_tb", ("unknown_outputs",), defines, sources, work)
    if bench["checks"] == 0:
        raise SimError("the netlist bench made no check")
    if not re.search(r" [1-9][0-9]* output samples$", reset["log"], re.MULTILINE):
        raise SimError("the netlist reset test took no output sample")

    for line in [line for line in bench["log"].splitlines() if line.startswith("FAIL ")][:20]:
        print(f"# {line}")
    for line in [line for line in reset["log"].splitlines() if line.startswith("UNKNOWN ")][:20]:
        print(f"# {line}")
    print(f"gate_checks = {bench['checks']}")
    print(f"gate_failures = {bench['failures']}")
    print(f"gate_unknown_outputs = {reset['unknown_outputs']}")


def run_bench(bench, keys, defines, sources, work):
    """Compile and run one bench on the netlist, with its figures and log."""
    image = work / f"{bench}.vvp"
    log = work / f"{bench}.log"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-s", bench, "-o", str(image),
                               str(ROOT / "tb" / f"{bench}.sv"), *sources],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SimError(f"{bench} did not compile on the netlist, see {log}:\n{compiled.stderr[-2000:]}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    with log.open("a") as stream:
        stream.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimError(f"{bench} failed to run on the netlist, see {log}")

    values = {"log": ran.stdout}
    for key in keys:
        found = re.findall(rf"^{key} = ([0-9]+)$", ran.stdout, re.MULTILINE)
        if len(found) != 1:
            raise SimError(f"{log}: no single '{key}' line")
        values[key] = int(found[0])
    return values


def main(argv=None):
    top = argparse.ArgumentParser(description="Run the sequencer bench and reset test on the routed netlist.")
    top.add_argument("--netlist", required=True, type=Path, help="the flow's final Verilog netlist")
    top.add_argument("--models", required=True, type=Path, help="folder of the kit's cell models")
    top.add_argument("--work", required=True, type=Path, help="folder for the run")
    args = top.parse_args(argv)
    try:
        run(args.netlist, args.models, args.work)
    except (SimError, OSError) as error:
        print(f"error: netlist_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
