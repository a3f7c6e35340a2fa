"""Min and max in their places (issue 28 item 5) in the characteriser's
chosen values: each worst / least / greatest value that fustr/char/libchar.py,
liberty.py or report.py judges, reports or writes to Liberty, on unequal
inputs in both orders, so that a min put for a max (or the first or last
taken for the largest) fails.  Those already tested in both orders in
tests/test_gates_char.py (keeper-hold cycle spread, Liberty differences,
table scale, peak memory, the node that moves most, the sweep bracket, the
UNG bracket, the pulse-low terms, the margin and glitch terms) are not
repeated; where that file has one order, this one adds the other.  Fast:
no tool runs.  Mutations: tests/mutations/minmax_char.yaml."""
import pytest

from fustr.char import liberty, report
from fustr.char import libchar
from fustr.char.row import bench as bench_cfg

PUSH = bench_cfg()["liberty"]["pushout"]
both = pytest.mark.parametrize("rev", [False, True], ids=["order", "reversed"])


def _order(items, rev):
    return list(reversed(items)) if rev else list(items)


def _dict(pairs, rev):
    return dict(_order(pairs, rev))


# ---- libchar ------------------------------------------------------------------------------------

@both
def test_domino_tables_are_taken_on_the_slowest_input(rev):
    per = _dict([("A0", 120e-12), ("A1", 180e-12), ("A2", 150e-12)], rev)
    assert libchar.slowest_input(per) == "A1"


@both
def test_dcvs_feedthrough_entry_is_the_larger_of_its_references(rev):
    """One entry per output and CLK slew serves the reference runs of every
    input's two vectors: the largest peak is written, whichever comes first."""
    peaks = _order([("X", 0, 0.04), ("X", 0, 0.13), ("X_N", 0, 0.02), ("X", 1, 0.03), ("X_N", 1, 0.07),
                    ("X_N", 1, 0.05)], rev)
    assert libchar.feedthrough_table(["X", "X_N"], 2, peaks) == {"X": [0.13, 0.03], "X_N": [0.02, 0.07]}
    assert libchar.feedthrough_table(["X", "X_N"], 2, []) == {"X": [0.0, 0.0], "X_N": [0.0, 0.0]}


@pytest.mark.parametrize("peak, ok", [(0.09, True), (0.11, False)])
def test_glitch_margin_is_the_worst_peak_listed_first(peak, ok):
    # the other order ([0.01, peak]) is test_gates_char.py::test_constraint_glitch
    assert (libchar.glitch_margin([peak, 0.01], 1.0) <= 0) is ok


def test_pushout_passing_does_not_hide_a_glitch():
    # the other term order (glitch passing, push-out failing) is test_gates_char.py::test_constraint_pushout
    assert libchar.constraint_score({"delay": 100.0, "glitch": 0.001}, 100.0, PUSH) > 0
    assert libchar.constraint_score({"delay": 100.0, "glitch": -0.001}, 100.0, PUSH) <= 0


@both
def test_constraint_boundary_walks_from_the_largest_offset(rev):
    m = lambda d: {"delay": d, "glitch": -1}
    pts = _order([(3.0, m(100.0)), (2.0, m(109.0)), (1.0, m(111.0)), (0.0, m(100.0))], rev)
    val, how = libchar.Char.boundary(pts, 100.0, PUSH)
    # 2.0 passes (9 %), 1.0 fails (11 %): interpolated between them, never from the smallest offset
    assert how == "interpolated" and val == pytest.approx(1.5)
    pts = _order([(3.0, m(111.0)), (2.0, m(100.0)), (1.0, m(100.0))], rev)
    assert libchar.Char.boundary(pts, 100.0, PUSH)[0] is None        # fails at the largest offset


# ---- liberty: the largest slew and load written -----------------------------------------------

def _static(slews, loads):
    pt = {"delay": 1e-10, "trans": 5e-11, "energy": 1e-14}
    pts = {(i, j): {"rise": dict(pt), "fall": dict(pt)} for i in range(len(slews)) for j in range(len(loads))}
    return {"slews": slews, "loads": loads,
            "arcs": [{"related": "A", "pin": "Y", "sense": "negative_unate", "type": "combinational", "points": pts}],
            "pincaps": {"A": {"c": 1e-15, "rise": 1e-15, "fall": 1e-15, "rise_when": "A rising", "fall_when": "A falling"}},
            "leakage": [{"when": "!A", "value": 1e-11}, {"when": "A", "value": 2e-11}]}


@both
def test_liberty_writes_the_largest_slew_and_load(rev):
    slews, loads = _order([20e-12, 1.5e-9, 250e-12], rev), _order([1e-15, 60e-15, 10e-15], rev)
    text = liberty.write("x__tt", "tt", {"inv_1": _static(slews, loads)}, {"inv_1": 1.0}, lambda c: f"x__{c}")
    assert "    default_max_transition : 1.50000;" in text
    assert "            max_capacitance : 0.060000;" in text


# ---- report ---------------------------------------------------------------------------------------

@both
def test_evaluate_and_precharge_delays_are_the_worst_vector(rev):
    d = _order([{"eval": 1.0e-10, "precharge": 5e-11}, {"eval": 2.0e-10, "precharge": 3e-11},
                {"eval": 1.5e-10, "precharge": 4e-11}], rev)
    S = {"c": {"function": {"delays": d}}}
    assert report.eval_delay(S, "c") == 2.0e-10
    assert report.precharge_delay(S, "c") == 5e-11


@both
def test_data_delay_is_the_worst_input_and_names_it(rev):
    S = {"c": {"timing": {"data_to_x": _dict([("A0", 1e-10), ("A1", 3e-10), ("A2", 2e-10)], rev)}}}
    assert report.data_delay(S, "c") == (3e-10, "A1")


@both
def test_worst_charge_sharing_pattern_is_the_largest_droop(rev):
    sh = _order([{"droop": 0.05, "rail": "DYN"}, {"droop": 0.12, "rail": "D1"}, {"droop": 0.08, "rail": "D0"}], rev)
    assert report.worst_share({"c": {"function": {"charge_sharing": sh}}}, "c")["droop"] == 0.12


@both
def test_hold_output_max_is_the_larger_window(rev):
    a, b = _order([0.01, 0.03], rev)
    assert report.hold_out_max({"out_max_cycles": a, "out_max_long": b}) == 0.03


@both
def test_nearest_table_point_is_the_least_distance(rev):
    xs = _order([1e-15, 4e-15, 10e-15, 25e-15], rev)
    assert xs[report.nearest(xs, 5e-15)] == 4e-15
    sl = _order([20e-12, 80e-12, 250e-12], rev)
    assert sl[report.nearest(sl, 80e-12)] == 80e-12


@both
def test_body_floor_is_the_least_body_voltage_meeting_the_reference(rev):
    """The body must stay above the least swept voltage whose junction
    current is at most the reference (the current grows as the body falls)."""
    vb = _order([0.0, 0.4, 0.8, 1.2, 1.6], rev)
    ib = _order([1e-3, 1e-5, 1e-8, 1e-11, 1e-12], rev)
    assert report.body_floor(vb, ib, 1e-9) == 1.2
    assert report.body_floor(vb, ib, 1e-13) is None


@both
def test_kr_device_is_the_nearest_size_of_its_model(rev):
    dev = _dict([("a", {"model": "pfet", "w": 0.42, "l": 0.15}), ("b", {"model": "pfet", "w": 1.00, "l": 0.15}),
                 ("c", {"model": "nfet", "w": 0.42, "l": 0.15}), ("d", {"model": "pfet", "w": 0.42, "l": 1.00})],
                rev)
    assert report._nearest(dev, (None, None, None, None, "pfet", 0.45, 0.18)) is dev["a"]


@both
def test_kit_best_tree_is_the_smallest_worst_delay(rev):
    trees = _dict([("or4+nor2", {"worst": 3e-10}), ("or2x4", {"worst": 2e-10}), ("nand", {"worst": None}),
                   ("or3", {"worst": 4e-10})], rev)
    name, best = report.best_tree(trees)
    assert name == "or2x4" and best["worst"] == 2e-10


def test_timing_model_row_reads_the_smallest_and_largest_slew_pair():
    """The report's check columns: the table entry at the smallest slew pair
    first, at the largest second; min pulse at the smallest CLK slew; the
    CLK->X delays at the bench slew and load."""
    cs = bench_cfg()["liberty"]["constraint_slews"]
    assert cs == sorted(cs)                                   # tables run from the smallest slew
    n = len(cs)
    vals = [[(10 + 10 * i + j) * 1e-12 for j in range(n)] for i in range(n)]    # [0][0] 10 ps ... [-1][-1] 32 ps
    sl, ld = bench_cfg()["liberty"]["slews"], bench_cfg()["liberty"]["loads"]
    i, j = report.nearest(sl, bench_cfg()["input_slew"]), report.nearest(ld, bench_cfg()["load"])
    pts = {(a, b): {"rise": {"delay": 1e-10}, "fall": {"delay": 2e-10}} for a in range(len(sl)) for b in range(len(ld))}
    pts[(i, j)] = {"rise": {"delay": 150e-12}, "fall": {"delay": 90e-12}}
    r = {"slews": sl, "loads": ld, "constraint_slews": cs,
         "arcs": [{"related": "CLK", "pin": "X", "points": pts}],
         "constraints": {"A0": {"setup_rising": {"fall": {"values": vals}}}},
         "min_pulse": {"high": {"values": [120e-12, 400e-12, 900e-12]}, "low": {"values": [80e-12, 300e-12, 700e-12]}},
         "feedthrough": {"X": [0.01, 0.02, 0.03]}}
    (row,) = report.timing_model_rows({"liberty": {"tt": {"dom_or4_1": r}}}, "dom_or4_1")
    assert row[:5] == ["dom_or4_1", "tt", "X", "150.0", "90.0"]
    assert row[5] == f"fall 10.0 / {10 + 10 * (n - 1) + n - 1:.1f}"
    assert row[9:11] == ["120.0", "80.0"]
