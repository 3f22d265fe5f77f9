"""Liberty expression tests."""
import itertools

import pytest

from culm.logic import LogicError, evaluate, names


def table(expr, pins):
    """The expression's value for every assignment of the pins, in counting order."""
    return [evaluate(expr, dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def test_when_string_of_dfrbp_1():
    expr = "!CLK&D&!RESET_B&!Q&Q_N"
    on = dict(CLK=0, D=1, RESET_B=0, Q=0, Q_N=1)
    assert evaluate(expr, on) == 1
    for pin in on:
        assert evaluate(expr, {**on, pin: 1 - on[pin]}) == 0
    assert names(expr) == {"CLK", "D", "RESET_B", "Q", "Q_N"}


@pytest.mark.parametrize("expr, pins, want", [
    ("!Q*Q_N", ("Q", "Q_N"), [0, 1, 0, 0]),
    ("A'", ("A",), [1, 0]),
    ("A B", ("A", "B"), [0, 0, 0, 1]),
    ("A+B", ("A", "B"), [0, 1, 1, 1]),
    ("A|B", ("A", "B"), [0, 1, 1, 1]),
    ("(A^B)", ("A", "B"), [0, 1, 1, 0]),
    ("((A | B) & !(C))", ("A", "B", "C"), [0, 0, 1, 0, 1, 0, 1, 0]),
    ("!((A&B)' + (C))", ("A", "B", "C"), [0, 0, 0, 0, 0, 0, 1, 0]),
    ("(A B)' C", ("A", "B", "C"), [0, 1, 0, 1, 0, 1, 0, 0]),
    ("A & 1 | 0", ("A",), [0, 1]),
])
def test_liberty_forms(expr, pins, want):
    assert table(expr, pins) == want


@pytest.mark.parametrize("expr, same", [
    # Liberty Reference Manual: inversion first, then XOR, then AND, then OR (OpenSTA likewise)
    ("A ^ B & C", "(A ^ B) & C"),
    ("A & B ^ C", "A & (B ^ C)"),
    ("A | B & C", "A | (B & C)"),
    ("A ^ B | C", "(A ^ B) | C"),
    ("!A ^ B", "(!A) ^ B"),
])
def test_precedence(expr, same):
    pins = ("A", "B", "C")
    assert table(expr, pins) == table(same, pins)


def test_names():
    assert names("!CLK & D | (RESET_B ^ Q')") == {"CLK", "D", "RESET_B", "Q"}
    assert names("1 & 0") == set()


@pytest.mark.parametrize("expr", ["A &", "(A", "A $ B", "", "   ", "A)", "()", "A + + B", "!", "'A", "2"])
def test_garbled_expression_fails(expr):
    with pytest.raises(LogicError):
        evaluate(expr, {"A": 1, "B": 0})
    with pytest.raises(LogicError):
        names(expr)


def test_name_without_value_fails():
    with pytest.raises(LogicError, match="RESET_B"):
        evaluate("D & RESET_B", {"D": 1})
