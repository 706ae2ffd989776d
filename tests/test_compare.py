# Method choice and error figure tests

import pytest

from amber_gate import compare

CLASSES = ["inv_1 A to Y combinational", "dlxtp_1 D to GATE setup_falling"]


def stat(worst_share, cpu, failed=0):
    return compare.Stat(12, failed, [0.001, -0.002], [worst_share / 2, worst_share], cpu)


def table(entries):
    return {name: {key: stat(*values) for key in CLASSES} for name, values in entries}


def test_cheaper_method_within_a_quarter_is_chosen_in_both_orders():
    entries = [("slow", (0.05, 10.0)), ("fast", (0.20, 2.0))]
    assert compare.choose(table(entries), CLASSES)[0] == "fast"
    assert compare.choose(table(entries[::-1]), CLASSES)[0] == "fast"


def test_method_past_a_quarter_is_not_chosen_in_both_orders():
    entries = [("accurate", (0.25, 10.0)), ("cheap", (0.2501, 2.0))]
    chosen, reasons = compare.choose(table(entries), CLASSES)
    assert chosen == "accurate"
    assert "above 0.25" in reasons["cheap"]
    assert compare.choose(table(entries[::-1]), CLASSES)[0] == "accurate"


def test_method_with_a_failed_point_is_not_chosen():
    entries = [("failing", (0.01, 1.0, 1)), ("working", (0.2, 5.0))]
    chosen, reasons = compare.choose(table(entries), CLASSES)
    assert chosen == "working"
    assert "failed points" in reasons["failing"]
    assert compare.choose(table(entries[::-1]), CLASSES)[0] == "working"


def test_equal_cost_is_decided_by_the_smaller_worst_share_in_both_orders():
    entries = [("linear", (0.20, 2.00)), ("cubic", (0.05, 2.09))]
    assert compare.choose(table(entries), CLASSES)[0] == "cubic"
    assert compare.choose(table(entries[::-1]), CLASSES)[0] == "cubic"

    # Past the 5 % tie the cheaper one wins
    entries = [("linear", (0.20, 2.00)), ("cubic", (0.05, 2.11))]
    assert compare.choose(table(entries), CLASSES)[0] == "linear"
    assert compare.choose(table(entries[::-1]), CLASSES)[0] == "linear"


def test_method_missing_a_class_is_not_chosen():
    stats = table([("whole", (0.1, 5.0))])
    stats["deck"] = {CLASSES[0]: stat(0.01, 0.5)}
    chosen, reasons = compare.choose(stats, CLASSES)
    assert chosen == "whole" and "does not measure" in reasons["deck"]


def test_no_eligible_method_fails():
    with pytest.raises(compare.ChoiceError, match="no method"):
        compare.choose(table([("only", (0.3, 1.0))]), CLASSES)
    with pytest.raises(compare.ChoiceError, match="no method"):
        compare.choose({}, CLASSES)


def test_errors_against_the_reference():
    signed, shares = compare.errors("delay", {"cell_rise": 0.105, "cell_fall": 0.0110},
                                    {"cell_rise": 0.100, "cell_fall": 0.0100})
    assert signed == pytest.approx([0.001, 0.005])
    # 1 ps on 10 ps is half the 2 ps floor, 5 ps on 100 ps is the whole 5 %
    assert shares == pytest.approx([0.5, 1.0])
    signed, shares = compare.errors("constraint", {"rise_constraint": 0.043},
                                    {"rise_constraint": 0.040})
    assert shares == pytest.approx([0.6])
    with pytest.raises(compare.ChoiceError, match="do not match"):
        compare.errors("delay", {"cell_rise": 0.1}, {"cell_fall": 0.1})


def test_worst_share_picks_the_larger_in_both_orders():
    assert compare.Stat(2, 0, [0.001, 0.003], [0.1, 0.7], 1.0).worst_share == 0.7
    assert compare.Stat(2, 0, [0.003, 0.001], [0.7, 0.1], 1.0).worst_share == 0.7
    assert compare.Stat(2, 0, [0.001, -0.003], [0.1, 0.7], 1.0).worst_ns == 0.003
    with pytest.raises(compare.ChoiceError):
        compare.Stat(0, 0, [], [], 1.0).worst_share


def test_report_and_histograms_on_made_up_figures(tmp_path):
    stats = table([("alter-cubic-5p", (0.1, 2.0)), ("alter-cubic-20p", (3.0, 1.0))])
    images = compare.histograms(stats, {}, tmp_path / "methods")
    assert sorted(path.name for path in images.values()) == sorted(
        key.replace(" ", "_") + ".png" for key in CLASSES)
    chosen, reasons = compare.choose(stats, CLASSES)
    name = {"date": "today", "commit": "abc", "command": "make methods", "ngspice": "ngspice-45",
            "workers": 2}
    text = compare.report(name, list(compare.methods.METHODS.values()), CLASSES, stats, {},
                          chosen, reasons, [], {}, images, 24, tmp_path)
    assert f"The rule chooses **{chosen}**" in text
    assert compare.RULE in text
    assert "(methods/inv_1_A_to_Y_combinational.png)" in text


def test_committed_report_names_the_library_method():
    text = (compare.spice.ROOT / "doc" / "methods.md").read_text()
    assert f"The rule chooses **{compare.methods.CHOSEN.name}**" in text
    assert f"written with **{compare.methods.CHOSEN.name}**" in text
    assert compare.RULE in text


def test_points_are_checked_on_the_judged_grids():
    point_list = compare.numbered(compare.points.read(
        compare.spice.ROOT / "tests" / "cases" / "methods" / "points.csv"))
    arcs = compare.committed_library(list(compare.classes_of(point_list).values()))
    compare.check_points(point_list, arcs)

    # Move one point onto a grid line of its table
    first = point_list[0]
    arc = compare.table_arc(arcs, compare.class_of(first))
    moved = [compare.replace(first, x=arc["index_1"][1])] + point_list[1:]
    with pytest.raises(compare.ChoiceError, match="grid line"):
        compare.check_points(moved, arcs)
