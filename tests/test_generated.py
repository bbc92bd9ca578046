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


def test_march_patterns_match_their_generator():
    for name in gen_harness.MARCHES:
        assert committed(f"patterns/{name}.txt") == gen_harness.march_pattern(name)


def test_read_pattern_matches_its_generator():
    assert committed("patterns/read.txt") == gen_harness.read_pattern()


def play(pattern):
    """Reads of a pattern as (word, expected value), from a model memory."""
    memory, reads = {}, []
    for line in pattern.splitlines():
        fields = line.split()
        if fields and fields[0] == "W":
            memory[int(fields[1], 16)] = int(fields[2], 16)
        elif fields and fields[0] == "R":
            reads.append((int(fields[1], 16), memory[int(fields[1], 16)]))
    return reads


def test_marches_read_every_cell_with_both_values_in_both_orders():
    for name, count in (("march", 64), ("march_c", 160)):
        pattern = gen_harness.march_pattern(name)
        lines = [line for line in pattern.splitlines() if line[:1] in ("W", "R")]
        assert len(lines) == count
        reads = play(pattern)
        for word in range(16):
            values = {value for address, value in reads if address == word}
            ones = 0
            zeros = 0xffff
            for value in values:
                ones |= value
                zeros &= value
            assert ones == 0xffff and zeros == 0, (name, word)
        order = [address for address, _ in reads]
        assert order[:16] == list(range(16))
        assert order[-16:] == list(range(15, -1, -1))


def test_march_reads_catch_a_stuck_cell():
    # a cell stuck at its background value fails a read of the inverse
    reads = play(gen_harness.march_pattern("march"))
    stuck = [value for address, value in reads if address == 3 and (value >> 5) & 1 != (0x6969 >> 5) & 1]
    assert stuck


def test_macro_decks_outlast_their_patterns():
    # Accesses start at 72.5 ns and take 20 ns each. An X line marks the next write as the one
    # that reset interrupts, and takes no slot of its own.
    for name, (_, stop) in gen_harness.DECKS.items():
        pattern = (BENCHES / "patterns" / f"{name}.txt").read_text()
        count = sum(1 for line in pattern.splitlines() if line[:1] in ("W", "R"))
        assert 72.5 + 20 * count <= stop, name


def test_reset_deck_ends_within_a_cycle_of_its_last_access():
    pattern = (BENCHES / "patterns" / "reset.txt").read_text()
    count = sum(1 for line in pattern.splitlines() if line[:1] in ("W", "R"))
    assert gen_harness.DECKS["reset"][1] - (72.5 + 20 * count) < 5


def grid_times(source):
    values = source.split("pwl(")[1].rstrip(")").split()
    return [float(value.rstrip("n")) for value in values[2::2]]


def test_read_grid_covers_reads_and_skips_writes():
    lines = gen_harness.read_grid("# comment\nW 0 5555\nR 0\nW 1 aaaa\nR 1\n")
    sources = [line for line in lines if line.startswith("vstep")]
    assert [line.split()[0] for line in sources] == ["vstep1", "vstep3"]
    times = grid_times(sources[1])
    start = 72.5 + 20 * 3
    assert abs(times[0] - (start - 0.1)) < 1e-6
    assert abs(times[-1] - (start + 7.2)) < 1e-6
    edge = [time for time in times if time < start + 1]
    sense = [time for time in times if time > start + 1]
    assert max(b - a for a, b in zip(edge, edge[1:])) < 0.0101
    assert max(b - a for a, b in zip(sense, sense[1:])) < 0.0201
    assert sense[0] - start < 5.01


def test_read_grid_refuses_idle_cycles():
    import pytest
    with pytest.raises(ValueError):
        gen_harness.read_grid("W 0 5555\nN 3\nR 0\n")


def test_disturb_grid_follows_the_victims_wwl_alone():
    deck = gen_core.disturb_bench()
    grid = next(line for line in deck.splitlines() if line.startswith("v_steps"))
    assert f"td={{{gen_core.START + 10}n+logic_ns*1n}}" in grid
    assert "r=" not in grid
    assert grid.count("n ") == 11
    assert "v_steps" not in gen_core.write_bench() and "v_steps" not in gen_core.stress_bench()


def test_bit_error_decks_run_looser_than_the_read_deck():
    read = gen_harness.macro_deck("read")
    assert "set xtrtol=3" in read
    for name in ("march", "checker", "reset", "read"):
        deck = gen_harness.macro_deck(name)
        assert "bypass" not in deck, name
        if name != "read":
            assert "set xtrtol=7" in deck, name


def test_reset_reads_every_word_but_the_interrupted_one():
    pattern = (BENCHES / "patterns" / "reset.txt").read_text()
    lines = [line.split() for line in pattern.splitlines() if line[:1] in ("W", "R", "X")]
    interrupted = int(lines[[fields[0] for fields in lines].index("X") + 1][1], 16)
    written_before = {int(fields[1], 16) for fields in lines[:[fields[0] for fields in lines].index("X")]}
    read = [address for address, _ in play(pattern)]
    assert sorted(read) == sorted(set(range(16)) - {interrupted})
    assert written_before == set(read)
