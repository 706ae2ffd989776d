# Liberty function strings

import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|(\S))")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, operator, other = match.groups()
        if other:
            raise LogicError(f"function {text!r} holds {other!r}, which is not an operator")
        found.append(name or operator)
    return found


class Parser:
    """Recursive descent over Liberty's operators: ! and ' (not), & and * (and), ^ (xor),
    | and + (or), and parentheses."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise LogicError(f"function {self.text!r} ends too early")
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise LogicError("function is empty")
        tree = self.alternatives()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r} has {self.peek()!r} left over")
        return tree

    def alternatives(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.product()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.product())
        return tree

    def product(self):
        tree = self.factor()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.factor())
        return tree

    def factor(self):
        item = self.take()
        if item == "!":
            tree = ("not", self.factor())
        elif item == "(":
            tree = self.alternatives()
            if self.take() != ")":
                raise LogicError(f"function {self.text!r} has an unclosed parenthesis")
        elif re.fullmatch(r"[A-Za-z_]\w*", item):
            tree = ("name", item)
        else:
            raise LogicError(f"function {self.text!r} has {item!r} where a name belongs")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def names(text):
    found = []

    def walk(tree):
        if tree[0] == "name":
            found.append(tree[1])
        else:
            for branch in tree[1:]:
                walk(branch)
    walk(parse(text))
    return sorted(set(found))


def evaluate(text, levels):
    """Value (0 or 1) of a function string with every name given a level of 0 or 1."""
    def walk(tree):
        kind = tree[0]
        if kind == "name":
            if tree[1] not in levels:
                raise LogicError(f"function {text!r} needs {tree[1]}, which has no level")
            level = levels[tree[1]]
            if level not in (0, 1):
                raise LogicError(f"level of {tree[1]} is {level!r}, not 0 or 1")
            return level
        if kind == "not":
            return 1 - walk(tree[1])
        left, right = walk(tree[1]), walk(tree[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
    return walk(parse(text))
