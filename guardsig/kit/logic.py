# --------------------------------------------------------------------------
# logic.py   Liberty function and when-string evaluation
# --------------------------------------------------------------------------

from __future__ import annotations

import itertools
import re

from ..core.errors import GuardsigError


class FunctionError(GuardsigError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def _tokens(function: str) -> list[str]:
    tokens, position = [], 0
    text = function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function {function!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    return tokens


def evaluate(function: str, levels: dict[str, bool]) -> bool:
    """Evaluate a Liberty function or when string for one assignment.

    Precedence follows OpenSTA's Liberty expression grammar: negation, then
    ^, then & * and juxtaposition, then | +.
    """
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise FunctionError(f"function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary() -> bool:
        token = take()
        if token == "!":
            return not primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise FunctionError(f"function {function!r}: unbalanced parentheses")
            result = value
        elif token in ("0", "1"):
            result = token == "1"
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise FunctionError(f"function {function!r} names unknown pin {token}")
            result = levels[token]
        else:
            raise FunctionError(f"function {function!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            result = not result
        return result

    def exclusive() -> bool:
        value = primary()
        while peek() == "^":
            take()
            value = value != primary()
        return value

    def both() -> bool:
        value = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            value = exclusive() and value
        return value

    def either() -> bool:
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    result = either()
    if position != len(tokens):
        raise FunctionError(f"function {function!r}: unexpected {tokens[position]!r}")
    return bool(result)


def sensitising_states(function: str, pin: str, others: list[str]) -> list[dict[str, bool]]:
    states = []
    for values in itertools.product((False, True), repeat=len(others)):
        levels = dict(zip(others, values))
        if evaluate(function, {**levels, pin: False}) != evaluate(function, {**levels, pin: True}):
            states.append(levels)
    return states


def when_levels(when: str, inputs: list[str]) -> dict[str, bool]:
    """The input levels a leakage when condition fixes; every input must be named."""
    levels = {}
    for term in when.split("&"):
        term = term.strip().strip("()")
        name = term.lstrip("!").strip()
        if name not in inputs:
            raise FunctionError(f"when {when!r} names {name}, which is not an input")
        if name in levels:
            raise FunctionError(f"when {when!r} names {name} twice")
        levels[name] = not term.startswith("!")
    if set(levels) != set(inputs):
        raise FunctionError(f"when {when!r} does not fix every input of {inputs}")
    return levels


def state_levels(when: str, inputs: list[str]) -> dict[str, bool]:
    """The one input assignment in which a when condition holds."""
    matching = []
    for values in itertools.product((False, True), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        if evaluate(when, levels):
            matching.append(levels)
    if len(matching) != 1:
        raise FunctionError(f"when {when!r} holds in {len(matching)} input states, not one")
    return matching[0]
