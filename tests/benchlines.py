import re


def replaced(text, kind, point, name, value):
    """A copy of a bench log with one node or current line given another value."""
    pattern = re.compile(rf"^{kind} {point} {name} \S+$", re.MULTILINE)
    assert pattern.search(text), (kind, point, name)
    return pattern.sub(f"{kind} {point} {name} {value}", text)
