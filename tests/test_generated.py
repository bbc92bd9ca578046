from pathlib import Path

import gen_core
import gen_harness

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def committed(name):
    return (BENCHES / name).read_text()


def test_harness_files_match_their_generator():
    assert committed("logic_if.spice") == gen_harness.logic_if()
    assert committed("macro.inc") == gen_harness.macro()
    for deck in gen_harness.DECKS:
        assert committed(f"{deck}.sp") == gen_harness.macro_deck(deck)


def test_core_decks_match_their_generator():
    assert committed("write.sp") == gen_core.write_bench()
    assert committed("disturb.sp") == gen_core.disturb_bench()
    assert committed("stress.sp") == gen_core.stress_bench()


def test_no_port_list_near_the_length_ngspice_garbles():
    # Long PWL source lines survive; long subcircuit and instance lines lose their last nodes.
    spice = BENCHES.parent / "spice"
    for path in [*BENCHES.glob("*.sp"), *BENCHES.glob("*.spice"), BENCHES / "macro.inc", *spice.glob("*.spice")]:
        joined = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        ports = [line for line in joined if line.lower().startswith((".subckt", "x", "a"))]
        assert all(len(line) < 900 for line in ports), path.name


def test_powerup_deck_matches_its_generator():
    import gen_powerup
    assert committed("powerup.sp") == gen_powerup.deck()
