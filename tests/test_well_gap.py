import re
import subprocess

import gen_core

VBB = 2.43
HALF = 0.9


def gap(tmp_path, bdc, wwl, wwl_node="v(wwl)"):
    """well_gap_mv as the write bench's measure lines print it on PWL stand-ins, or None."""
    deck = ["Well gap measure on known waveforms",
            f"vbdc bdc 0 pwl({bdc})",
            f"vwwl wwl 0 pwl({wwl})",
            f"vkvbb kvbb 0 {VBB}",
            ".control", "set num_threads=1",
            "tran 10p 60n 0 10p",
            f"let half = {HALF}",
            *gen_core.well_gap_lines(wwl_node, "v(bdc)", "v(kvbb)[0]", 40.0),
            ".endc", ".end"]
    path = tmp_path / "gap.sp"
    path.write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^well_gap_mv\s*=\s*(\S+)", run.stdout, re.M)
    return float(found[-1]) if found else None


# the well ramps from VDD at 41 ns to VBB at 51 ns, 63 mV a nanosecond
RAMP = "0 1.8 41n 1.8 51n 2.43"


def test_gap_at_the_falling_crossing(tmp_path):
    # WWL falls through 0.9 V at 47.225 ns, where the well is 237.8 mV short
    assert abs(gap(tmp_path, RAMP, "0 1.8 47n 1.8 48n -2.2") - 237.825) < 1.0


def test_rising_crossing_and_an_early_fall_are_ignored(tmp_path):
    # WWL dips at 30 ns, before the access, and its return at 55 ns finds the well at VBB
    wwl = "0 1.8 30n 1.8 30.5n 0 31n 1.8 47n 1.8 48n -2.2 55n -2.2 56n 1.8"
    assert abs(gap(tmp_path, RAMP, wwl) - 237.825) < 1.0


def test_a_well_above_vbb_reads_as_a_distance(tmp_path):
    assert abs(gap(tmp_path, "0 1.8 41n 1.8 42n 2.46", "0 1.8 47n 1.8 48n -2.2") - 30.0) < 0.5


def test_a_wwl_that_never_falls_prints_nothing(tmp_path):
    assert gap(tmp_path, RAMP, "0 1.8 60n 1.8") is None


def test_a_missing_wwl_node_prints_nothing(tmp_path):
    assert gap(tmp_path, RAMP, "0 1.8 47n 1.8 48n -2.2", wwl_node="v(wwl15)") is None
