#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and the power-up
orders, and writes doc/crossings.rst from what signoff sim printed."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from rst import table  # noqa: E402
BUILD = ROOT / "build" / "crossings"

# name, process, vdd, temp, res and cap, what it crosses
CROSSINGS = [
    ("ss_cold", "ss", 1.62, -40, "high", "slow process, cold, low supply (a CI corner, repeated here)"),
    ("ss_hot_lv", "ss", 1.62, 85, "high", "slow process, hot, low supply"),
    ("ff_hot_lv", "ff", 1.62, 85, "low", "fast process, hot, low supply"),
    ("ff_cold_hv", "ff", 1.98, -40, "low", "fast process, cold, high supply"),
    ("tt_rc_high", "tt", 1.80, 25, "high", "typical transistors, resistors and capacitors high"),
    ("tt_rc_low", "tt", 1.80, 25, "low", "typical transistors, resistors and capacitors low"),
]

# bench, the figures that go in the tables, the blocks it exercises
BENCHES = [
    ("blk_bdc", ["rise_ns", "return_ns", "residual_mv", "vbb_uw"], "well driver"),
    ("blk_wwl", ["wwl_fall_ns", "wwl_rise_ns", "wwl_min_v", "dnw_stress_v", "wwl_total_uw"],
     "WWL shifter and write driver"),
    ("blk_read", ["zero_margin_mv", "one_margin_mv", "access_ns", "latch_ns"], "RWL driver and read column"),
    ("sense", ["offset_mv", "margin_mv"], "read column offset and VREF margin"),
    ("write", ["zero_mv", "one_v", "well_residual_mv"], "core, one write"),
    ("stress", ["cell_v", "shifter_v", "driver_v", "worst_v"], "core, device stress in one write"),
    ("read", ["access_ns", "bit_errors"], "macro, read access"),
]

POWERUP_CORNERS = ["tt", "ss_cold", "ff_hot"]
POWERUP_ORDERS = {0: "all rails together", 1: "VDD last", 2: "VBB last", 3: "NVPP last", 4: "NVPP first"}
POWERUP_HEADING = "Power-up order"
POWERUP_FIGURES = ["wwl_low_mv", "well_offset_mv", "rdata_ones", "vdd_ua", "vbb_ua", "nvpp_ua"]

FAILED = re.compile(r"^\d+ of \d+ runs? failed")
FAILED_KEY = "failed"
TRUNCATED = re.compile(r" and \d+ more$")
ROW_LINE = re.compile(r"^row \w+, .*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER})\(sigma [^)]*\))?$")


class CrossingError(Exception):
    pass


def corner_toml():
    lines = ['include = "signoff/dahwell.toml"', 'name = "crossings"', ""]
    for name, process, vdd, temp, rc, _ in CROSSINGS:
        if name == "ss_cold":
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{rc}"', f'cap = "{rc}"',
                  f"params = {{vbb = {round(1.35 * vdd, 3)}, nvpp = -2.2, logic_ns = {logic_ns(process, vdd, temp)}}}",
                  ""]
    return "\n".join(lines)


def logic_ns(process, vdd, temp):
    # the locked corners' budgets: 1.4 ns slow or cold at 1.62 V, 0.6 ns typical, 0.4 ns fast at 1.98 V
    if process == "ff":
        return 0.4 if vdd > 1.9 else 0.6
    if process == "tt":
        return 0.6
    return 1.4


def parse_value(text):
    """A figure as signoff sim prints it: one value, or the range over mismatch samples."""
    match = VALUE.match(text.strip())
    if not match:
        raise CrossingError(f"unreadable value {text!r}")
    low = float(match["low"])
    high = float(match["high"]) if match["high"] else low
    return low, high


def parse_output(text, benches):
    """Figures by (bench, corner, condition) and the row verdicts, from signoff sim's output."""
    figures, rows = {}, []
    for line in text.splitlines():
        line = line.strip()
        if ROW_LINE.match(line):
            rows.append(line)
            continue
        head, sep, body = line.partition(": ")
        words = head.split()
        if not sep or len(words) < 2 or words[0] not in benches:
            continue
        bench, corner = words[0], words[1]
        condition = " ".join(word for word in words[2:] if word != "mismatch")
        # signoff sim shortens a long line, and the figures past "and N more" are not printed
        body = TRUNCATED.sub("", body)
        if FAILED.match(body):
            figures[(bench, corner, condition)] = {FAILED_KEY: body}
            continue
        values = {}
        for item in body.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise CrossingError(f"unreadable figure {item!r} in {line!r}")
            values[name.strip()] = parse_value(value)
        figures[(bench, corner, condition)] = values
    return figures, rows


def pick(figures, key, names):
    if key not in figures:
        raise CrossingError(f"no figures for {' '.join(key).strip()}")
    if FAILED_KEY in figures[key]:
        return [FAILED_KEY] * len(names)
    missing = [name for name in names if name not in figures[key]]
    if missing:
        raise CrossingError(f"{' '.join(key).strip()}: no {', '.join(missing)}")
    return [figures[key][name] for name in names]


def show(value):
    if value == FAILED_KEY:
        return "run failed"
    low, high = value
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def command(benches, corners, extra, log, cores):
    return ["signoff", "sim", "-j", str(cores), str(BUILD / "crossings.toml"), *benches,
            "--corner", ",".join(corners), "--out", str(BUILD / log), *extra]


def read_log(log):
    path = BUILD / f"{log}.log"
    if not path.is_file():
        raise CrossingError(f"no build/crossings/{log}.log; run make crossings first")
    return path.read_text()


def run_all(jobs, cores):
    """Runs signoff sim once for each job (benches, corners, extra, log), a few at a time."""
    per_job = 2
    waiting, running, outputs = list(jobs), [], {}
    while waiting or running:
        while waiting and len(running) * per_job < cores:
            benches, corners, extra, log = waiting.pop(0)
            line = command(benches, corners, extra, log, per_job)
            print("make crossings:", " ".join(line), flush=True)
            handle = open(BUILD / f"{log}.log", "w")
            running.append((log, subprocess.Popen(line, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT), handle))
        done = [job for job in running if job[1].poll() is not None]
        if not done:
            time.sleep(2)
            continue
        running.remove(done[0])
        log, process, handle = done[0]
        status = process.returncode
        handle.close()
        # exit 1 is a row missed at the crossing, which the report lists; anything else is a failure
        if status not in (0, 1):
            raise CrossingError(f"signoff sim exited {status}; see build/crossings/{log}.log")
        outputs[log] = (BUILD / f"{log}.log").read_text()
    return outputs


def report(block_texts, powerup_text, source):
    figures, rows = {}, {}
    for corner, text in block_texts.items():
        found, rows[corner] = parse_output(text, [bench for bench, _, _ in BENCHES])
        figures.update(found)
    lines = [".. Generated by benches/crossings.py (make crossings); edit the generator, not this file.", "",
             "Crossings", "=========", "",
             "Each block's shortest bench runs once at the crossings of the specification's ranges that the",
             "CI corners leave out, and the core powers up with its rails in every order. The tables are",
             f"written by ``make crossings`` ({source}) and are not part of CI. A run that ngspice did",
             "not finish shows as ``run failed``, and its log stays under build/crossings.", ""]

    lines += ["Conditions", "----------", ""]
    lines += [*table(["Crossing", "Process", "VDD (V)", "Temp (C)", "R and C", "Meaning"],
                     [[name, process, vdd, temp, rc, meaning] for name, process, vdd, temp, rc, meaning in CROSSINGS]), ""]

    for bench, names, blocks in BENCHES:
        lines += [f"{bench} ({blocks})", "-" * len(f"{bench} ({blocks})"), ""]
        body = [[corner, *map(show, pick(figures, (bench, corner, ""), names))] for corner, *_ in CROSSINGS]
        lines += [*table(["Crossing", *names], body), ""]

    lines += ["Rows at each crossing", "---------------------", "",
              "signoff sim judges every row whose bench ran, at the crossing's conditions::", ""]
    for corner, *_ in CROSSINGS:
        lines += [f"   {corner}"] + [f"      {row}" for row in rows.get(corner, [])] + [""]

    return "\n".join(lines + powerup_section(powerup_text, alone=False))


def powerup_section(powerup_text, alone):
    """The power-up table; alone when it is rewritten without the block tables above it."""
    power_figures, _ = parse_output(powerup_text, ["powerup"])
    lines = [POWERUP_HEADING, "-" * len(POWERUP_HEADING), "",
             "The rails ramp in two groups, 0 to 20 ns and 40 to 60 ns, and the figures are read between",
             "1.1 and 1.3 us, over 1 us after the last ramp, with a 2 ns maximum step. wwl_low_mv is how far",
             "the lowest WWL sits below VDD, and well_offset_mv how far BD_C sits from VDD. rdata_ones counts",
             "the bits of ``rdata`` at 1: each column's output latch powers up either way, and the core's VDD",
             "draw is higher with ``rdata`` at 0. The currents are each rail's mean draw over that window."]
    if alone:
        lines += ["This table comes from a later run than the tables above (``benches/crossings.py --powerup``)."]
    lines += [""]
    body = []
    for corner in POWERUP_CORNERS:
        for order, meaning in POWERUP_ORDERS.items():
            key = ("powerup", corner, f"order={float(order)}")
            body.append([corner, meaning, *map(show, pick(power_figures, key, POWERUP_FIGURES))])
    return lines + [*table(["Corner", "Order", *POWERUP_FIGURES], body), ""]


def replace_powerup(text, section):
    """The report with its power-up section, which runs to the end, replaced by section."""
    marker = f"\n{POWERUP_HEADING}\n{'-' * len(POWERUP_HEADING)}\n"
    start = text.find(marker)
    if start < 0:
        raise CrossingError(f"doc/crossings.rst has no {POWERUP_HEADING} section; run make crossings")
    return text[:start + 1] + "\n".join(section)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="extracted array, schematic periphery",
                        help="what the benches simulate, for the report")
    parser.add_argument("--from-logs", action="store_true",
                        help="write the report from the logs of the last run, without simulating")
    parser.add_argument("--powerup", action="store_true",
                        help="run the power-up orders only and rewrite that section of doc/crossings.rst")
    args = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "crossings.toml").write_text(corner_toml())
    report_path = ROOT / "doc" / "crossings.rst"
    try:
        benches = [bench for bench, _, _ in BENCHES]
        orders = ",".join(str(order) for order in POWERUP_ORDERS)
        # one run of each bench, two mismatch samples where its row has samples (the least signoff takes)
        jobs = [] if args.powerup else [(benches, [name], ["--samples", "2"], name) for name, *_ in CROSSINGS]
        jobs += [(["powerup"], [corner], ["--at", f"order={orders}"], f"powerup_{corner}")
                 for corner in POWERUP_CORNERS]
        if args.from_logs:
            outputs = {log: read_log(log) for _, _, _, log in jobs}
        else:
            outputs = run_all(jobs, os.cpu_count() or 2)
        powerup = "\n".join(outputs[f"powerup_{corner}"] for corner in POWERUP_CORNERS)
        if args.powerup:
            text = replace_powerup(report_path.read_text(), powerup_section(powerup, alone=True))
        else:
            blocks = {name: outputs[name] for name, *_ in CROSSINGS}
            text = report(blocks, powerup, args.source)
    except CrossingError as error:
        print(f"make crossings: {error}", file=sys.stderr)
        return 1
    report_path.write_text(text)
    print("make crossings: wrote doc/crossings.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
