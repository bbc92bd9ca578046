#!/usr/bin/env python3
"""Power bench: the macro's rails in ngspice, and the routed controller from OpenROAD's report_power."""
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import flow  # noqa: E402
from gen_harness import MAX_STEP, XTRTOL  # noqa: E402

PATTERN = HERE / "patterns" / "power.txt"
RTL = ROOT / "rtl" / "dahwell_ctrl.sv"
HOST = HERE / "dahwell_host.sv"
COSIM = HERE / "dahwell_cosim.sv"
TESTBENCH = HERE / "power_tb.sv"
REPORT = HERE / "power.tcl"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
TT_LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

TITLE = "Dahwell power: alternating writes and reads at 50 MHz, power from every rail"
WINDOW_NS = (92.5, 412.5)
# The deck ends just after the window, since no measure reads past it.
STOP_NS = 413
# the host takes the first access at this clock edge, and one every ACCESS_NS after it
FIRST_ACCESS_NS = 72.5
ACCESS_NS = 20
TESTBENCH_TOP = "dahwell_power_tb"
SCOPE = f"{TESTBENCH_TOP}/ctrl"
# A flip-flop's output follows its clock by this much in the gate netlist, so that a clock
# tree of zero-delay buffers can't race the data in Icarus.
FLOP_DELAY = "#0.3"
ACCESS_TOLERANCE_NS = 0.1

NGSPICE_S = 1500
ICARUS_S = 120
OPENROAD_S = 600

CORE_FIGURES = ("vdd_uw", "vbb_uw", "nvpp_uw", "vbb_write_pc", "vbb_read_pc", "nvpp_write_pc", "nvpp_read_pc")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s*=\s*(\S+)")
GROUP_ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
ORIGIN = re.compile(r"^(\w+)\s+(\d+)$")
NGSPICE_ERRORS = re.compile(r"error|aborted|timestep too small|singular|no such|not available|failed|cannot|"
                            r"can't find|time reversal", re.IGNORECASE)
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class PowerError(Exception):
    pass


# reading ngspice's output

def printed_figures(text, names):
    """Each of NAMES as ngspice printed it once, from a log with no error line."""
    bad = [line.strip() for line in text.splitlines() if NGSPICE_ERRORS.search(line)]
    if bad:
        raise PowerError("ngspice failed: " + " | ".join(bad[:5]))
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise PowerError(f"ngspice printed {match[1]} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PowerError(f"ngspice printed {match[1]} as {match[2]!r}")
        if value != value:
            raise PowerError(f"ngspice printed {match[1]} as nan")
        figures[match[1]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise PowerError(f"ngspice printed no {', '.join(missing[:5])}")
    return figures


def core_figures(text):
    """Rail power in uW and charge per access in pC from the ngspice log of the macro run."""
    return printed_figures(text, CORE_FIGURES)


# reading OpenROAD's report

def power_groups(text):
    """Total power in W of each group of report_power's table, and of the whole design."""
    groups = {}
    for line in text.splitlines():
        match = GROUP_ROW.match(line.strip())
        if not match or match[1] not in GROUPS + ("Total",):
            continue
        if match[1] in groups:
            raise PowerError(f"report_power gives {match[1]} twice")
        internal, switching, leakage, total = (float(match[k]) for k in (2, 3, 4, 5))
        if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
            raise PowerError(f"report_power's {match[1]} row does not add up: {line.strip()!r}")
        groups[match[1]] = total
    missing = [name for name in GROUPS + ("Total",) if name not in groups]
    if missing:
        raise PowerError(f"report_power gives no {', '.join(missing)} row")
    parts = sum(groups[name] for name in GROUPS)
    if abs(parts - groups["Total"]) > 1e-3 * groups["Total"]:
        raise PowerError(f"report_power's groups add up to {parts:.6g} W, not its total {groups['Total']:.6g} W")
    return groups


def annotation(text):
    """Pins annotated from the VCD; every other pin of the netlist makes it fail."""
    counts, annotated = {}, None
    for line in text.splitlines():
        line = line.strip()
        match = ANNOTATED.match(line)
        if match:
            if annotated is not None:
                raise PowerError("read_vcd reported twice")
            annotated = int(match[1])
            continue
        match = ORIGIN.match(line)
        if match:
            if match[1] in counts:
                raise PowerError(f"report_activity_annotation gives {match[1]} twice")
            counts[match[1]] = int(match[2])
    if annotated is None:
        raise PowerError("read_vcd reported no annotated pins")
    if "vcd" not in counts or "unannotated" not in counts:
        raise PowerError("report_activity_annotation gives no vcd or unannotated count")
    if counts["vcd"] != annotated:
        raise PowerError(f"read_vcd annotated {annotated} pins, report_activity_annotation counts {counts['vcd']}")
    others = {origin: count for origin, count in counts.items() if origin != "vcd" and count}
    if annotated == 0 or others:
        raise PowerError(f"{annotated} pins annotated from the VCD, and "
                         + ", ".join(f"{count} {origin}" for origin, count in others.items()))
    return annotated


# the VCD's window

def vcd_window(text):
    """First and last time stamp of a VCD in ns: where $dumpvars starts it, and its last change."""
    found = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not found:
        raise PowerError("the VCD has no timescale")
    unit = int(found[1]) * TIME_UNITS[found[2]]
    if "$enddefinitions" not in text:
        raise PowerError("the VCD has no $enddefinitions")
    body = text[text.index("$enddefinitions"):]
    stamps = re.findall(r"^#(\S*)$", body, re.MULTILINE)
    try:
        times = [int(stamp) for stamp in stamps]
    except ValueError:
        raise PowerError(f"unreadable time stamp in the VCD: {next(s for s in stamps if not s.isdigit())!r}")
    start = re.search(r"^#(\d+)\s+\$dumpvars", body, re.MULTILINE)
    if not start or not times:
        raise PowerError("the VCD has no time stamp before its $dumpvars")
    if times != sorted(times):
        raise PowerError("the VCD's time stamps go backwards")
    return int(start[1]) * unit, times[-1] * unit


def check_trace(text, start_ns):
    """The controller's outputs are known at every falling edge from START_NS on."""
    sampled = 0
    for line in text.splitlines():
        fields = line.split()
        try:
            time = float(fields[0])
        except (IndexError, ValueError):
            raise PowerError(f"unreadable output trace line {line!r}")
        if time < start_ns:
            continue
        if not all(re.fullmatch(r"[01]+", field) for field in fields[1:]) or len(fields) < 2:
            raise PowerError(f"unknown controller output at {time} ns: {line!r}")
        sampled += 1
    if not sampled:
        raise PowerError(f"the output trace has no sample after {start_ns} ns")


# accesses of the two host runs

def accesses(text):
    """(kind, start ns, word, data) of every access in a host log."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "E":
            continue
        if fields[0] not in ("W", "R", "X") or len(fields) < 3:
            raise PowerError(f"unreadable host log line {line!r}")
        try:
            found.append((fields[0], float(fields[1]), int(fields[2]), fields[3] if len(fields) > 3 else ""))
        except ValueError:
            raise PowerError(f"unreadable host log line {line!r}")
    return found


def check_accesses(gates, macro, stop_ns):
    """The gate-level run takes the macro run's accesses at the same times, every ACCESS_NS from the first."""
    taken = [access for access in macro if access[1] < stop_ns]
    if not gates or len(gates) != len(taken):
        raise PowerError(f"the gate-level run took {len(gates)} accesses before {stop_ns} ns, the macro run {len(taken)}")
    for k, (gate, analog) in enumerate(zip(gates, taken)):
        due = FIRST_ACCESS_NS + ACCESS_NS * k
        if gate[0] != analog[0] or gate[2:] != analog[2:]:
            raise PowerError(f"access {k}: {gate} in the gate-level run, {analog} in the macro run")
        if abs(gate[1] - due) > ACCESS_TOLERANCE_NS or abs(analog[1] - due) > ACCESS_TOLERANCE_NS:
            raise PowerError(f"access {k} taken at {gate[1]} ns and {analog[1]} ns, not at {due} ns")


# macro run

POWER = """let vdd_p = -v(vdd)*i(vvdd)
let vbb_p = -v(vbb)*i(vvbb)
let nvpp_p = -v(nvpp)*i(vnvpp)
meas tran vdd_w avg vdd_p from={start}n to={stop}n
meas tran vbb_w avg vbb_p from={start}n to={stop}n
meas tran nvpp_w avg nvpp_p from={start}n to={stop}n
let vdd_uw = 1e6*vdd_w
let vbb_uw = 1e6*vbb_w
let nvpp_uw = 1e6*nvpp_w
print vdd_uw vbb_uw nvpp_uw"""


def window_accesses(pattern, window):
    """Kind and start in ns of every access of a pattern that lies wholly inside the window."""
    kinds = [line[0] for line in pattern.splitlines() if line[:1] in ("W", "R")]
    starts = [FIRST_ACCESS_NS + ACCESS_NS * k for k in range(len(kinds))]
    return [(kind, start) for kind, start in zip(kinds, starts)
            if window[0] <= start and start + ACCESS_NS <= window[1]]


def charge_measures(pattern, window):
    """Charge drawn from VBB and NVPP by each write and each read in the window, averaged, in pC."""
    accesses = window_accesses(pattern, window)
    lines = []
    for k, (_, start) in enumerate(accesses):
        for rail in ("vbb", "nvpp"):
            lines.append(f"meas tran {rail}_q{k} integ i(v{rail}) from={start}n to={start + ACCESS_NS}n")
    # VBB sources charge into the macro and NVPP sinks it, so their currents have opposite signs.
    for kind, access in (("W", "write"), ("R", "read")):
        picked = [k for k, (each, _) in enumerate(accesses) if each == kind]
        if not picked:
            raise PowerError(f"no {access} lies wholly inside the power window")
        for rail, sign in (("vbb", "-"), ("nvpp", "")):
            total = " + ".join(f"{rail}_q{k}" for k in picked)
            lines.append(f"let {rail}_{access}_pc = {sign}1e12*({total})/{len(picked)}")
    lines.append("print vbb_write_pc vbb_read_pc nvpp_write_pc nvpp_read_pc")
    return lines


INCLUDES = [ROOT / path for path in ("benches/rails.inc", "benches/macro.inc", "benches/logic_if.spice",
                                      "benches/wire_loads.spice", "spice/dahwell_core.spice")]


def deck(header, netlist, folder, environment, includes=INCLUDES, title=TITLE, control=None):
    lines = [title, "", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in includes]
    lines += ['.model logic d_cosim simulation="ivlng" delay={logic_ns*1e-9}',
              f'+ sim_args=["{folder / "macro.vvp"}" "+pattern:{PATTERN}"]', ""]
    # a swept source impedance overrides the rails' own
    for name in ("rvbb", "rnvpp"):
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            lines.append(f".param {name}={float(value):g}")
    if control is None:
        control = [f"set xtrtol={XTRTOL}", "save v(vdd) v(vbb) v(nvpp) i(vvdd) i(vvbb) i(vnvpp)",
                   f"tran 200p {STOP_NS}n 0 {MAX_STEP}",
                   POWER.format(start=WINDOW_NS[0], stop=WINDOW_NS[1]),
                   *charge_measures(PATTERN.read_text(), WINDOW_NS)]
    lines += ["", ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(command, log, what, timeout, cwd=None, environment=None):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, env=environment,
                                  timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{what} timed out after {timeout} s")
    except OSError as error:
        raise PowerError(f"{what} could not start: {error}")
    if done.returncode != 0:
        raise PowerError(f"{what} failed with exit code {done.returncode}, see {log}")


def signoff_netlists():
    """The corner's header and the cells' netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise PowerError(f"signoff environment incomplete: {error}")


def compile_cosim(folder):
    """The host and the RTL in one Icarus program, for the deck's d_cosim model."""
    run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "macro.vvp"), "-s", "dahwell_cosim",
         str(RTL), str(HOST), str(COSIM)], folder / "macro_iverilog.log", "iverilog of the co-simulation", ICARUS_S)


def start_macro(folder):
    header, netlist = signoff_netlists()
    compile_cosim(folder)
    (folder / "power.sp").write_text(deck(header, netlist, folder, os.environ))
    log = open(folder / "power.log", "w")
    return subprocess.Popen(["ngspice", "-b", "power.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish_macro(process, log, folder):
    try:
        status = process.wait(timeout=NGSPICE_S)
    except subprocess.TimeoutExpired:
        process.kill()
        raise PowerError(f"ngspice timed out after {NGSPICE_S} s")
    finally:
        log.close()
    if status != 0:
        raise PowerError(f"ngspice exited with {status}, see {folder / 'power.log'}")
    return core_figures((folder / "power.log").read_text())


# routed controller

def simulate(folder, name, sources, defines=()):
    """One Icarus run of the controller under the host: its access log, output trace and VCD."""
    program = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(program), "-s", TESTBENCH_TOP, *defines, *map(str, sources), str(HOST),
         str(TESTBENCH)], folder / f"{name}_iverilog.log", f"iverilog of the {name} bench", ICARUS_S)
    files = {kind: folder / f"{name}_{kind}.txt" for kind in ("accesses", "trace")}
    files["vcd"] = folder / f"{name}.vcd"
    run(["vvp", "-n", str(program), f"+pattern:{PATTERN}", f"+log:{files['accesses']}", f"+trace:{files['trace']}",
         f"+vcd:{files['vcd']}", f"+from:{WINDOW_NS[0]}", f"+to:{WINDOW_NS[1]}"],
        folder / f"{name}_vvp.log", f"the {name} run in Icarus", ICARUS_S)
    log = (folder / f"{name}_vvp.log").read_text()
    if "$finish called" not in log or re.search(r"error|fatal", log, re.IGNORECASE):
        raise PowerError(f"the {name} run in Icarus did not finish cleanly, see {folder / f'{name}_vvp.log'}")
    return files


def routed_controller(folder):
    work = folder / "flow"
    try:
        flow.run_flow(work)
    except flow.FlowError as error:
        raise PowerError(str(error))
    results = work / "results" / "sky130hd" / "dahwell_ctrl" / "base"
    for needed in ("6_final.v", "6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (results / needed).is_file():
            raise PowerError(f"the flow left no {needed}")
    missing = [str(path) for path in CELL_MODELS + [TT_LIBERTY] if not path.is_file()]
    if missing:
        raise PowerError(f"no kit file {', '.join(missing)}")

    # The gate netlist must follow the RTL cycle for cycle, or its activity is not the controller's.
    gates = simulate(folder, "gates", CELL_MODELS + [results / "6_final.v"],
                     ["-DFUNCTIONAL", f"-DUNIT_DELAY={FLOP_DELAY}"])
    reference = simulate(folder, "rtl", [RTL])
    trace = gates["trace"].read_text()
    check_trace(trace, WINDOW_NS[0])
    if trace != reference["trace"].read_text():
        raise PowerError(f"the gate netlist's outputs differ from the RTL's: {gates['trace']}, {reference['trace']}")

    window = vcd_window(gates["vcd"].read_text())
    if any(abs(got - want) > 1e-6 for got, want in zip(window, WINDOW_NS)):
        raise PowerError(f"the VCD spans {window[0]} to {window[1]} ns, not {WINDOW_NS[0]} to {WINDOW_NS[1]} ns")

    environment = dict(os.environ, RESULTS_DIR=str(results), LIB_FILE=str(TT_LIBERTY), VCD_FILE=str(gates["vcd"]),
                       VCD_SCOPE=SCOPE)
    log = folder / "report_power.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(REPORT)], log, "report_power", OPENROAD_S,
        environment=environment)
    text = log.read_text()
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise PowerError(f"report_power failed, see {log}")
    return power_groups(text), annotation(text), gates["accesses"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "power")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    process, log = start_macro(folder)
    try:
        groups, pins, gate_accesses = routed_controller(folder)
    except BaseException:
        process.kill()
        process.wait()
        log.close()
        raise
    core = finish_macro(process, log, folder)
    macro_accesses = folder / "accesses.txt"
    if not macro_accesses.is_file():
        raise PowerError("the macro run's host wrote no access log")
    check_accesses(accesses(gate_accesses.read_text()), accesses(macro_accesses.read_text()), WINDOW_NS[1])

    core_uw = core["vdd_uw"] + core["vbb_uw"] + core["nvpp_uw"]
    ctrl_uw = 1e6 * groups["Total"]
    print(f"total_mw = {(core_uw + ctrl_uw) / 1000:.4f}")
    print(f"core_uw = {core_uw:.2f}")
    for name in ("vdd_uw", "vbb_uw", "nvpp_uw"):
        print(f"{name} = {core[name]:.2f}")
    print(f"ctrl_uw = {ctrl_uw:.2f}")
    for group in ("Clock", "Sequential", "Combinational"):
        print(f"ctrl_{group.lower()}_uw = {1e6 * groups[group]:.2f}")
    print(f"ctrl_vcd_pins = {pins}")
    for name in ("vbb_write_pc", "vbb_read_pc", "nvpp_write_pc", "nvpp_read_pc"):
        print(f"{name} = {core[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
