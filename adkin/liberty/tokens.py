import re

# Token shapes of grammar.lark, shared by the writer and the editor so that
# everything they write reads back.
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
BARE = re.compile(r"[A-Za-z0-9_.+\-!&|~^'\[\]]+")
QUOTED_TEXT = re.compile(r'(?:[^"\\]|\\[\s\S])*')

# NUMBERS
NUMBER_PATTERN = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER = re.compile(NUMBER_PATTERN)
LOOKS_NUMERIC = re.compile(r"[+\-0-9]|\.[0-9]")


def bare_ok(text: str) -> bool:
    """A bare token that starts like a number must be one (1ps must be quoted)."""
    return bool(BARE.fullmatch(text)) and not (LOOKS_NUMERIC.match(text) and not NUMBER.fullmatch(text))


# TABLE LISTS
TABLE_ATTRIBUTES = {"index_1", "index_2", "index_3", "values"}
SPACE = r"(?:\s|\\\r?\n)*"  # a backslash-newline inside quotes is a line continuation
NUMBER_LIST = re.compile(f"{SPACE}{NUMBER_PATTERN}(?:{SPACE},{SPACE}{NUMBER_PATTERN})*{SPACE}")
