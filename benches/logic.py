#!/usr/bin/env python3
"""Controller bench and reset test in Icarus, printed as logic.failures and logic.reset_unknowns."""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dahwell.limits.toml"
RTL = ROOT / "rtl" / "dahwell_ctrl.sv"
BENCH = ROOT / "benches" / "logic"

SEED = 1
ACCESSES = 4000
RESET_SAMPLES = 17
TIMEOUT_S = 300

BENCH_KEYS = ("writes", "reads_checked", "reads_skipped", "resets", "order_checks", "failures")
RESET_KEYS = ("samples", "reset_unknowns")

SUMMARY = re.compile(r"^(\w+) = (-?\d+)$")
FINISH = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\w+\)$")


class LogicError(Exception):
    pass


# parsing the simulators' output

def parse_summary(text, keys, allowed):
    """Summary counts of one run. Every line must be a summary, a finish notice or match allowed."""
    counts = {}
    listed = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        if allowed.match(line):
            listed.append(line)
            continue
        match = SUMMARY.match(line)
        if not match or match.group(1) not in keys:
            raise LogicError(f"unparsed line: {line!r}")
        if match.group(1) in counts:
            raise LogicError(f"{match.group(1)} printed twice")
        counts[match.group(1)] = int(match.group(2))
    missing = [key for key in keys if key not in counts]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    return counts, listed


def parse_bench(text):
    """Counts of the self-checking bench. Every failure must also be listed on its own line."""
    counts, listed = parse_summary(text, BENCH_KEYS, re.compile(r"^FAIL \d+\.\d+ ns: "))
    if counts["failures"] != len(listed):
        raise LogicError(f"failures = {counts['failures']}, but {len(listed)} FAIL lines")
    if counts["failures"] < 0 or counts["reads_checked"] <= 0 or counts["order_checks"] <= 0:
        raise LogicError("the bench checked nothing")
    return counts


def parse_reset(text):
    """Counts of the reset test. The unknown bits listed per sample must add up to the total."""
    counts, listed = parse_summary(text, RESET_KEYS, re.compile(r"^UNKNOWN \d+\.\d+ ns, .*: \d+ bits, [01xz]+$"))
    bits = sum(int(re.search(r": (\d+) bits", line).group(1)) for line in listed)
    if bits != counts["reset_unknowns"]:
        raise LogicError(f"reset_unknowns = {counts['reset_unknowns']}, but {bits} unknown bits listed")
    if counts["samples"] != RESET_SAMPLES:
        raise LogicError(f"{counts['samples']} reset samples, not {RESET_SAMPLES}")
    return counts


def logic_delays(limits_text):
    """Distinct logic_ns of the specification's corners, in ns."""
    corners = tomllib.loads(limits_text).get("corner", [])
    delays = sorted({float(corner["params"]["logic_ns"]) for corner in corners if "logic_ns" in corner.get("params", {})})
    if not delays:
        raise LogicError("no corner gives logic_ns")
    return delays


# running Icarus

def run(command, work, log_name):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT_S} s")
    except FileNotFoundError:
        raise LogicError(f"{command[0]} not found")
    (work / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {done.returncode}: {done.stderr.strip()[-500:]}")
    return done.stdout


def compile_bench(work, top, sources, name, parameters=()):
    output = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    run(command + [str(source) for source in sources], work, f"{name}_compile.log")
    return output


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    failures = 0
    reads = 0
    order_checks = 0
    for delay in logic_delays(LIMITS.read_text()):
        name = f"bench_{delay:g}ns".replace(".", "p")
        image = compile_bench(work, "dahwell_ctrl_tb",
                              [RTL, BENCH / "dahwell_core_model.sv", BENCH / "dahwell_ctrl_tb.sv"],
                              name, [("LOGIC_NS", delay)])
        counts = parse_bench(run(["vvp", "-n", str(image), f"+seed={SEED}", f"+accesses={ACCESSES}"], work, f"{name}.log"))
        print(f"# logic_ns {delay:g}: {counts['failures']} failures, {counts['reads_checked']} reads checked, "
              f"{counts['order_checks']} order checks, {counts['resets']} resets")
        failures += counts["failures"]
        reads += counts["reads_checked"]
        order_checks += counts["order_checks"]

    image = compile_bench(work, "dahwell_ctrl_reset_tb", [RTL, BENCH / "dahwell_ctrl_reset_tb.sv"], "reset")
    reset = parse_reset(run(["vvp", "-n", str(image)], work, "reset.log"))

    print(f"failures = {failures}")
    print(f"reads_checked = {reads}")
    print(f"order_checks = {order_checks}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"reset_samples = {reset['samples']}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
