# Liberty function string tests

import itertools

import pytest

from amber_gate import logic


def table(text, names):
    """Value of a function string for every assignment of its names, in counting order."""
    return [logic.evaluate(text, dict(zip(names, levels)))
            for levels in itertools.product((0, 1), repeat=len(names))]


def expected(rule, count):
    return [int(bool(rule(*levels))) for levels in itertools.product((0, 1), repeat=count)]


# Operators

@pytest.mark.parametrize("text, rule", [
    ("!A", lambda a: not a),
    ("A'", lambda a: not a),
    ("!!A", lambda a: a),
    ("A''", lambda a: a),
])
def test_inversions(text, rule):
    found = table(text, ["A"])
    print(text, found)
    assert found == expected(rule, 1)


@pytest.mark.parametrize("text, rule", [
    ("A&B", lambda a, b: a and b),
    ("A*B", lambda a, b: a and b),
    ("A^B", lambda a, b: a != b),
    ("A|B", lambda a, b: a or b),
    ("A+B", lambda a, b: a or b),
    ("(A|B)'", lambda a, b: not (a or b)),
    ("!(A&B)", lambda a, b: not (a and b)),
    ("A'&B", lambda a, b: not a and b),
])
def test_two_input_operators(text, rule):
    found = table(text, ["A", "B"])
    print(text, found)
    assert found == expected(rule, 2)


# Precedence

@pytest.mark.parametrize("text, rule", [
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A^B&C", lambda a, b, c: a != (b and c)),
    ("A&B^C", lambda a, b, c: (a and b) != c),
    ("A|B^C", lambda a, b, c: a or (b != c)),
    ("A^B|C", lambda a, b, c: (a != b) or c),
    ("!A&B|C", lambda a, b, c: ((not a) and b) or c),
    ("A+B*C", lambda a, b, c: a or (b and c)),
    ("(A|B)&C", lambda a, b, c: (a or b) and c),
])
def test_precedence(text, rule):
    found = table(text, ["A", "B", "C"])
    print(text, found)
    assert found == expected(rule, 3)


def name(text):
    return ("name", text)


def test_trees_bind_and_tighter_than_xor_tighter_than_or():
    assert logic.parse("A|B^C&D") == \
        ("or", name("A"), ("xor", name("B"), ("and", name("C"), name("D"))))
    assert logic.parse("A&B^C|D") == \
        ("or", ("xor", ("and", name("A"), name("B")), name("C")), name("D"))
    assert logic.parse("A^B^C") == ("xor", ("xor", name("A"), name("B")), name("C"))


def test_names_of_a_function():
    assert logic.names("(D&!SCE) | (SCD&SCE)") == ["D", "SCD", "SCE"]
    assert logic.names("IQ_N' + A1*A1") == ["A1", "IQ_N"]


# Flop next-state strings

@pytest.mark.parametrize("text, rule", [
    ("(D&!SCE) | (SCD&SCE)", lambda D, SCD, SCE: D if not SCE else SCD),
    ("(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)",
     lambda D, DE, IQ, SCD, SCE: SCD if SCE else (D if DE else IQ)),
])
def test_flop_next_state(text, rule):
    names = logic.names(text)
    found = table(text, names)
    print(text, names, "".join(str(value) for value in found))
    assert len(found) == 2 ** len(names)
    assert found == [rule(**dict(zip(names, levels)))
                     for levels in itertools.product((0, 1), repeat=len(names))]


# Garbled input

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   ", "empty"),
    ("(A&B", "ends too early"),
    ("(A&B B", "unclosed parenthesis"),
    ("A&", "ends too early"),
    ("A|", "ends too early"),
    ("!", "ends too early"),
    ("A B", "'B' left over"),
    ("A)", "left over"),
    ("A $ B", "'\\$', which is not an operator"),
    ("&A", "where a name belongs"),
    ("A||B", "where a name belongs"),
])
def test_garbled_function_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse(text)
    with pytest.raises(logic.LogicError):
        logic.evaluate(text, {"A": 1, "B": 0})


def test_missing_level_fails():
    with pytest.raises(logic.LogicError, match="needs B, which has no level"):
        logic.evaluate("A&B", {"A": 1})


@pytest.mark.parametrize("level", [2, -1, 0.5, None, "1"])
def test_level_not_0_or_1_fails(level):
    with pytest.raises(logic.LogicError, match="not 0 or 1"):
        logic.evaluate("A|B", {"A": 0, "B": level})
