from pathlib import Path

import pytest

import model_bench
from retention import Corner, MeasureError

CASES = Path(__file__).parent / "cases"


def corner(folder, netlist="model_array.spice", header="nokit.spice"):
    return Corner("tt", 1.8, 0.6, CASES / folder, CASES / header, CASES / netlist)


def test_array_port_added():
    text, ports = model_bench.array_with_port((CASES / "model_array.spice").read_text(), "xr01c00_dn")
    assert ports == ["WBL0", "RBL0", "WWL0", "WWL1", "RWL0", "RWL1", "BDC", "VSS"]
    assert text.splitlines()[0] == ".subckt model_array WBL0 RBL0 WWL0 WWL1 RWL0 RWL1 BDC VSS xr01c00_dn"
    assert text.splitlines()[-1] == ".ends model_array"
    assert "C0 BDC xr00c00_dn 2.6e-16" in text


def test_array_port_missing_net_or_array():
    with pytest.raises(MeasureError):
        model_bench.array_with_port((CASES / "model_array.spice").read_text(), "xr07c00_dn")
    with pytest.raises(MeasureError):
        model_bench.array_with_port("* empty\n", "xr00c00_dn")


def test_cell_deck_puts_the_target_row_on_its_sources():
    deck = model_bench.cell_deck(corner("model_hold"), "xr01c00_dn", held=True)
    assert "xarray wbl rbl vdd wwl 0 rwl bdc 0 dn model_array" in deck
    assert "v_dn dn 0" in deck
    floating = model_bench.cell_deck(corner("model_hold", "model_array_drivers.spice"), "xr01c00_dn", held=False)
    assert "v_dn" not in floating
    assert "xarray wbl rbl wwo wwl 0 rwl bdc 0 dn model_array" in floating
    assert ".subckt dahwell_write_driver WS DATA WBL VDD VSS" in floating
    drivers = [line for line in floating.splitlines() if line.startswith("xwd")]
    assert len(drivers) == 16 and len(set(drivers)) == 16
    assert all(line.endswith(" ws data wbl vdd 0 dahwell_write_driver") for line in drivers)


def test_floating_deck_needs_the_write_driver():
    with pytest.raises(MeasureError):
        model_bench.cell_deck(corner("model_hold"), "xr01c00_dn", held=False)


def test_fixture_deck_of_mismatch_draws():
    deck = model_bench.fixture_deck(corner("model_hold", header="model_header.spice"), -0.14, 1.8, [], True)
    assert ".param MC_MM_SWITCH=1" in deck and "MC_MM_SWITCH=0" not in deck
    assert f"seed={model_bench.DRAW_SEED} " in deck
    copies = [line for line in deck.splitlines() if line.startswith("xdraw")]
    assert len(copies) == model_bench.DRAWS == len(set(copies))
    assert "v_draw7 draw7 level dc 0" in deck
    assert "v_level level 0 dc -0.14" in deck and "v_wbl wbl 0 dc 1.8" in deck
    assert " m=" not in deck


def test_fixture_deck_of_shifts_and_nudges():
    deck = model_bench.fixture_deck(corner("model_hold", header="model_header.spice"), -0.14, 0.0, [-0.1, 0.0, 0.1],
                                    False)
    assert "MC_MM_SWITCH=0" in deck
    assert "xshift2 wbl vss vdd vss vdd shift2 retention_bitcell" in deck
    # the nudged copy's gate is VDD plus the offset, the shifted copy's gate stays at VDD
    assert "v_gate0 gate0 0 dc 1.7" in deck and "v_gate2 gate2 0 dc 1.9" in deck
    assert "xnudge0 wbl vss gate0 vss vdd nudge0 retention_bitcell" in deck


def test_fixture_deck_needs_the_mismatch_switch():
    with pytest.raises(MeasureError):
        model_bench.fixture_deck(corner("model_hold", header="model_header_no_switch.spice"), -0.14, 1.8, [], True)


def edges_of(folder, data=1, last=340.0):
    return model_bench.Edges(CASES / folder / f"retention_hold{data}.txt", last, 0.6)


def test_edges_of_the_last_write():
    # the last write starts at 340 ns, so the well returns at 355.6 ns
    edges = edges_of("model_hold")
    assert edges.high == pytest.approx(2.43)
    assert edges.low == pytest.approx(1.8)
    assert edges.wwl[0][1] == pytest.approx(-2.2)
    assert edges.wwl[-1][1] == pytest.approx(1.8)
    assert edges.high_ns == pytest.approx(1.0 + 5.5)
    assert edges.end_ns == pytest.approx(1.0 + 15.5)


def test_edges_garbled_or_backwards():
    with pytest.raises(MeasureError):
        edges_of("model_hold_garbled")
    with pytest.raises(MeasureError):
        edges_of("model_hold_rising")
    with pytest.raises(MeasureError):
        edges_of("model_hold", data=0)


def test_edges_of_a_well_that_never_rose():
    # the well driver fed from VDD: no swing, and no error either
    edges = edges_of("model_hold_flat")
    assert abs(edges.high - edges.low) < 1e-3


def test_ideal_well_step_at_the_return():
    edges = edges_of("model_hold")
    step = edges.step(2.43, 1.8)
    assert step[0] == (0.0, 2.43)
    assert step[1] == (pytest.approx(6.5), 2.43)
    assert step[2] == (pytest.approx(7.0), 1.8)
    assert step[-1][0] > edges.end_ns


def test_edges_of_a_hold_that_stopped_at_once():
    # the hold ended 6.6 ns after the return, so the well is read at its last sample
    edges = edges_of("model_hold_stopped")
    assert edges.low == pytest.approx(1.8)
    assert edges.high == pytest.approx(2.43)
    assert edges.end_ns == pytest.approx(1.0 + 12.1)


class FakeSession:
    def __init__(self, lines):
        self.lines = lines
        self.commands = []

    def run(self, commands, what):
        self.commands += commands
        return self.lines


def fake_runs(lines):
    runs = model_bench.FixtureRuns.__new__(model_bench.FixtureRuns)
    runs.session = FakeSession(lines)
    return runs


def test_delvto_read_and_shifted_the_right_way():
    runs = fake_runs(["@m.xshift0.xwrite.msky130_fd_pr__pfet_g5v0d10v5[delvto] = 9.7736802240e-02"])
    nominal = runs.delvto("xshift0")
    assert nominal == pytest.approx(0.0977368)
    # a PMOS's |Vt| rises as delvto falls, so +100 mV of |Vt| is delvto less 0.1
    runs.shift("xshift3", 0.1, nominal)
    assert runs.session.commands[-1] == "alter @m.xshift3.xwrite.msky130_fd_pr__pfet_g5v0d10v5[delvto] = -0.00226319776"


def test_delvto_missing_or_garbled():
    for lines in ([], ["@m.xshift0.xwrite.msky130_fd_pr__pfet_g5v0d10v5[delvto] = nan?"]):
        with pytest.raises(MeasureError):
            fake_runs(lines).delvto("xshift0")


class FakeTable(FakeSession):
    def __init__(self, table):
        super().__init__([])
        self.table_value = table

    def table(self, vectors, what):
        return self.table_value


def test_law_offsets_are_the_gate_above_vdd():
    held = model_bench.HeldRuns.__new__(model_bench.HeldRuns)
    held.corner, held.count = corner("model_hold"), 0
    # the sweep variable comes first, and a raised gate leaks less, as a larger |Vt| does
    held.session = FakeTable({"v-sweep": [1.7, 1.8, 1.9], "i(v_dn)": [4e-13, 1e-13, 5e-14]})
    law = held.law(1.8, -0.14, 85.0)
    assert law.offsets == pytest.approx([-0.1, 0.0, 0.1])
    assert law.scale(-0.1) == pytest.approx(4.0)
    assert law.scale(0.1) == pytest.approx(0.5)
    assert "dc v_wwl 1.68 1.92 0.01" in held.session.commands


# transistor holds

def test_hold_plan_of_each_value():
    controls, last, nodes = model_bench.hold_plan(0)
    assert last == model_bench.bench.HOLD_EDGE and len(nodes) == 256
    assert all(controls.changes(f"wwl{row}") for row in range(16))
    controls, last, nodes = model_bench.hold_plan(1)
    # one access into the trip search's row alone
    assert last == model_bench.bench.HOLD_EDGE
    assert [node for node, _ in nodes] == [f"v(xcore.xarray.xr15c{bit:02d}_dn)" for bit in range(16)]
    assert [bit for _, bit in nodes] == list(range(16))
    assert len(controls.changes("wwl15")) == 2
    assert not any(controls.changes(f"wwl{row}") for row in range(15))
    assert [level for _, _, level in controls.changes("wdq3")] == [1]


def test_nearest_in_both_orders():
    limit = {"a": 0.7, "b": 0.6}
    # a rising '0': b is 50 mV from its trip, a 100 mV
    assert model_bench.nearest({"a": 0.6, "b": 0.55}, limit, True) == "b"
    assert model_bench.nearest({"b": 0.55, "a": 0.6}, limit, True) == "b"
    # a falling '1': a is nearer its own trip although b is lower
    assert model_bench.nearest({"a": 0.72, "b": 0.9}, limit, False) == "a"
    assert model_bench.nearest({"b": 0.9, "a": 0.72}, limit, False) == "a"
    with pytest.raises(MeasureError):
        model_bench.nearest({}, limit, True)


def test_relative_error():
    assert model_bench.relative_error(110e-6, 100e-6) == pytest.approx(10.0)
    assert model_bench.relative_error(90e-6, 100e-6) == pytest.approx(10.0)
    assert model_bench.relative_error(90e-6, 0.0) is None


# read path

READ_COLUMN = Path(__file__).resolve().parents[1] / "spice" / "dahwell_read_column.spice"
RAILS = Path(__file__).resolve().parents[1] / "benches" / "rails.inc"


def test_latch_pair_of_the_read_column():
    assert model_bench.latch_pair(READ_COLUMN.read_text()) == ("pfet_01v8", 5.6, 0.5)


def test_latch_pair_missing_or_unmatched():
    text = READ_COLUMN.read_text()
    with pytest.raises(MeasureError):
        model_bench.latch_pair(text.replace("xpref ", "xpother "))
    with pytest.raises(MeasureError):
        model_bench.latch_pair(text.replace("xpref right reference tail vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5",
                                            "xpref right reference tail vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.6"))


def test_reference_of_the_rails():
    assert model_bench.reference_volts(RAILS.read_text()) == pytest.approx(0.1)
    assert model_bench.reference_volts("vvref vref_src 0 pwl(0 0 {t_ramp} 0.25)\n") == pytest.approx(0.25)
    for garbled in ("* no reference\n", "vvref vref_src 0 pwl(0 0 {t_ramp} high)\n"):
        with pytest.raises(MeasureError):
            model_bench.reference_volts(garbled)


def test_read_deck_holds_the_bitline_at_the_reference():
    deck = model_bench.read_deck(corner("model_hold"), 0.1)
    assert "v_rbl rbl 0 dc 0.1" in deck
    # WBL grounded, WWL off, RWL and the well at VDD, storage node on its own source
    assert "xcell 0 rbl vdd vdd vdd level retention_bitcell" in deck
    assert ".subckt retention_bitcell WBL RBL WWL RWL BDC dn" in deck
    assert "set num_threads=1" in deck


class HoldSession:
    """Plays back hold tables: a '0' that crosses its trip 1.5 ms after the well returns, a '1' that never does."""

    name = "model"

    def __init__(self, folder):
        self.folder = folder
        self.commands = {}

    def run(self, commands, what):
        self.commands.setdefault(what, []).extend(commands)
        return []

    def table(self, vectors, what):
        times = [0.0, 50e-9, 56e-9, 57e-9, 1e-3, 2e-3]
        if what.endswith("_nodes"):
            (self.folder / f"{self.name}_{what}.txt").write_text("")
            finals = {node: 0.5 if what == "hold0_nodes" else 1.2 for node in vectors}
            if what == "hold0_nodes":
                # two nodes near their trips, the nearer one in column 5
                finals["v(xcore.xarray.xr03c05_dn)"] = 0.65 + 0.05
                finals["v(xcore.xarray.xr09c02_dn)"] = 0.62 + 0.03
            else:
                finals["v(xcore.xarray.xr15c07_dn)"] = 0.75
            return {"time": times, **{node: [-0.2, -0.2, -0.2, -0.25, 0.3, finals[node]] for node in vectors}}
        worst = [-0.9, -0.9, -0.9, -0.9, -0.1, 0.1] if what == "hold0" else [0.8, 0.8, 0.8, 0.8, 0.6, 0.5]
        return {"time": times, "worst": worst, "level": worst, "v(xcore.bdc)": [1.8, 2.43, 2.43, 1.8, 1.8, 1.8],
                "v(vdd)": [1.8] * 6, model_bench.bench.WRITE_LINE: [1.8] * 6}


def test_transistor_holds_known_answer(tmp_path):
    session = HoldSession(tmp_path)
    hold_corner = Corner("tt", 1.8, 0.6, tmp_path, CASES / "nokit.spice", CASES / "model_array.spice")
    columns = [(0.60 + 0.01 * bit, 0.62 + 0.01 * bit) for bit in range(16)]
    holds = model_bench.transistor_holds(session, hold_corner, columns)

    # the well is back within 20 mV of VDD 56.968 ns in, the '0' crosses its trip at 1.5 ms
    back = 56e-9 + (2.43 - 1.82) / 0.63 * 1e-9
    zero = holds[0]
    assert zero.alone.crossed and zero.alone.seconds == pytest.approx(1.5e-3 - back, rel=1e-6)
    margin_at = 57e-9 + (0.75 / 0.8) * (1e-3 - 57e-9)
    assert zero.margin.crossed and zero.margin.seconds == pytest.approx(margin_at - back, rel=1e-6)
    assert zero.node == "v(xcore.xarray.xr03c05_dn)" and zero.limit == pytest.approx(0.65)
    assert zero.start == pytest.approx(-0.25 + (0.3 + 0.25) * (65.6e-9 - 57e-9) / (1e-3 - 57e-9))
    assert zero.table == tmp_path / "model_hold0.txt" and zero.last == model_bench.bench.HOLD_EDGE

    # the '1' runs only as long as the '0' held, its stops on row 15 alone, judged at the high edge
    one = holds[1]
    assert not one.alone.crossed
    length = (model_bench.bench.HOLD_EDGE + 25.6) * 1e-9 + 1.02 * zero.alone.seconds
    assert f"tran 100p {length:.6e} 0 2.000e-04" in session.commands["hold1"]
    stops = [line for line in session.commands["hold1"] if line.startswith("stop when")]
    assert len(stops) == 16 and all("xr15c" in line and " lt " in line for line in stops)
    assert len([line for line in session.commands["hold0"] if line.startswith("stop when")]) == 256
    assert one.node == "v(xcore.xarray.xr15c07_dn)" and one.limit == pytest.approx(0.69)
    assert not list(tmp_path.glob("*_nodes.txt"))


class HoldSessionWithoutWell(HoldSession):
    def table(self, vectors, what):
        table = super().table(vectors, what)
        table.pop("v(xcore.bdc)", None)
        return table


def test_transistor_holds_without_the_well_fail(tmp_path):
    hold_corner = Corner("tt", 1.8, 0.6, tmp_path, CASES / "nokit.spice", CASES / "model_array.spice")
    columns = [(0.60, 0.62)] * 16
    with pytest.raises(MeasureError):
        model_bench.transistor_holds(HoldSessionWithoutWell(tmp_path), hold_corner, columns)
