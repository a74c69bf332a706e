from __future__ import annotations

import gzip
import re
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedInput, UnexpectedToken
from lark.lexer import PatternStr

from adkin.liberty.model import ComplexAttribute, Group, LibertyError, SimpleAttribute, Value
from adkin.liberty.tokens import LOOKS_NUMERIC, NUMBER, NUMBER_LIST, SPACE, TABLE_ATTRIBUTES


class LibertySyntaxError(LibertyError):
    def __init__(self, filename: str, line: int, column: int, message: str):
        super().__init__(f"{filename}:{line}:{column}: {message}")
        self.filename = filename
        self.line = line
        self.column = column


# TOKEN CHECKS

ENDS_ATTRIBUTE = {"BARE", "STRING", "_RPAR"}
STARTS_STATEMENT = {"NAME", "DEFINE", "_RBRACE"}


class _TokenError(Exception):
    def __init__(self, line: int, column: int, message: str):
        super().__init__(message)
        self.line = line
        self.column = column


def _bad_entry(token: Token) -> _TokenError:
    """Position of the first entry of a quoted number list that is not a number."""
    text = str(token)
    start = 1
    for entry in text[1:-1].split(","):
        stripped = re.sub(f"^{SPACE}|{SPACE}$", "", entry)
        if not NUMBER.fullmatch(stripped):
            offset = start + len(entry) - len(re.sub(f"^{SPACE}", "", entry))
            before = text[:offset]
            line = token.line + before.count("\n")
            column = offset - before.rfind("\n") if "\n" in before else token.column + offset
            what = repr(stripped) if stripped else "an empty entry"
            return _TokenError(line, column, f"bad number {what} in a table list")
        start += len(entry) + 1
    raise AssertionError(f"{text} holds only numbers")


class _Checks:
    """Checks the parser cannot make from the grammar alone: a ';' left out
    with more on the same line, and numbers that do not read as numbers."""
    always_accept = ()

    def process(self, stream):
        previous = None
        last_name = None
        table_list = False
        for token in stream:
            kind = token.type
            if (kind in STARTS_STATEMENT and previous is not None
                    and previous.type in ENDS_ATTRIBUTE and previous.end_line == token.line):
                raise _TokenError(token.line, token.column, f"expected ';' before {str(token)!r}")

            if kind == "NAME":
                last_name = str(token)
            elif kind == "_LPAR":
                table_list = previous is not None and previous.type == "NAME" and last_name in TABLE_ATTRIBUTES
            elif kind == "_RPAR":
                table_list = False
            elif kind == "BARE":
                if LOOKS_NUMERIC.match(token) and not NUMBER.fullmatch(token):
                    raise _TokenError(token.line, token.column, f"bad number {str(token)!r}")
            elif kind == "STRING" and table_list and not NUMBER_LIST.fullmatch(token, 1, len(token) - 1):
                raise _bad_entry(token)

            previous = token
            yield token


# TREE BUILDING

class _Build(Transformer):
    def start(self, children):
        return children[0]

    def library(self, children):
        names, *items = children
        return Group("library", names, items)

    def group(self, children):
        kind, names, *items = children
        return Group(str(kind), names, items)

    def simple_attribute(self, children):
        name, value = children
        return SimpleAttribute(str(name), value)

    def complex_attribute(self, children):
        name, names = children
        return ComplexAttribute(str(name), names)

    def define(self, children):
        return ComplexAttribute("define", tuple(children))

    def names(self, children):
        return tuple(children)

    def quoted(self, children):
        return Value(str(children[0])[1:-1], quoted=True)

    def bare(self, children):
        return Value(str(children[0]))


@lru_cache(maxsize=1)
def _parser() -> Lark:
    return Lark.open("grammar.lark", rel_to=__file__, parser="lalr", transformer=_Build(), postlex=_Checks())


# ERROR TEXT

_KINDS = {"NAME": "a name", "BARE": "a value", "STRING": "a quoted string", "$END": "end of file"}


def _describe(terminal: str) -> str:
    if terminal in _KINDS:
        return _KINDS[terminal]
    pattern = _parser().get_terminal(terminal).pattern
    return f"'{pattern.value}'" if isinstance(pattern, PatternStr) else terminal


def _terminal(text: str) -> str:
    for definition in _parser().terminals:
        if isinstance(definition.pattern, PatternStr) and definition.pattern.value == text:
            return definition.name
    raise KeyError(text)


def _end(text: str) -> tuple[int, int]:
    return text.count("\n") + 1, len(text) - text.rfind("\n")


def _accepted(text: str, position: int) -> set[str]:
    """Terminals the parser takes after text[:position]. The LALR tables merge
    lookaheads, so the set carried by the error can name tokens that would
    fail one step later."""
    parser = _parser().parse_interactive(text[:position])
    parser.exhaust_lexer()
    return parser.accepts()


def _unexpected_token(error: UnexpectedToken, filename: str, text: str) -> LibertySyntaxError:
    token = error.token
    if token.type == "$END" or not str(token):
        position = len(text)
        line, column = _end(text)
        found = "end of file"
    else:
        position = token.start_pos
        line, column = token.line, token.column
        found = repr(str(token))

    try:
        expected = _accepted(text, position)
    except UnexpectedInput:
        expected = set(error.expected)
    if expected == {_terminal("library")}:
        return LibertySyntaxError(filename, line, column, f"expected a library group, found {found}")
    wanted = " or ".join(sorted(_describe(terminal) for terminal in expected))
    return LibertySyntaxError(filename, line, column, f"expected {wanted} before {found}")


def _unexpected_character(error: UnexpectedCharacters, filename: str) -> LibertySyntaxError:
    hints = {
        '"': "a quoted string that is never closed",
        "/": "a comment that is never closed, or a stray '/'",
        "\\": "a backslash that does not end its line",
    }
    message = hints.get(error.char, f"unexpected character {error.char!r}")
    return LibertySyntaxError(filename, error.line, error.column, message)


# OPEN GROUPS

def _open_groups(value_stack: list) -> list[tuple[Token, tuple[Value, ...]]]:
    """Kind token and names of every group whose '{' has no '}' yet, outermost first."""
    left, right = _terminal("{"), _terminal("}")
    opened = []
    for i, entry in enumerate(value_stack):
        if isinstance(entry, Token) and entry.type == left:
            opened.append((value_stack[i - 4], value_stack[i - 2]))
        elif isinstance(entry, Token) and entry.type == right:
            opened.pop()
    return opened


def _unclosed(filename: str, kind: Token, names: tuple[Value, ...]) -> LibertySyntaxError:
    title = f"{kind} ({', '.join(value.text for value in names)})"
    return LibertySyntaxError(filename, kind.line, kind.column, f"group {title} is never closed")


# ENTRY POINTS

def parse_text(text: str, filename: str = "<text>", *, close_library: bool = False) -> Group:
    """With close_library, the text must stop inside the library group, as a
    header cut off at its first cell does, and the group is closed here."""
    parser = _parser().parse_interactive(text)
    try:
        parser.exhaust_lexer()
        opened = _open_groups(parser.parser_state.value_stack)

        if close_library:
            if not opened:
                line, column = _end(text)
                raise LibertySyntaxError(
                    filename, line, column, "no library group is open at this point")
            if len(opened) > 1:
                raise _unclosed(filename, *opened[-1])
            line, column = _end(text)
            closing = Token(_terminal("}"), "", len(text), line, column, line, column + 1)
            parser.feed_token(closing)
        elif opened:
            raise _unclosed(filename, *opened[-1])

        return parser.feed_eof()
    except UnexpectedToken as error:
        raise _unexpected_token(error, filename, text) from None
    except UnexpectedCharacters as error:
        raise _unexpected_character(error, filename) from None
    except _TokenError as error:
        raise LibertySyntaxError(filename, error.line, error.column, str(error)) from None


def read_text(path: str | Path) -> str:
    """A name ending in .gz is read through gzip, as the shipped libraries come."""
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", encoding="utf-8") as stream:
                return stream.read()
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (gzip.BadGzipFile, EOFError):
        raise LibertyError(f"{path}: not a complete gzip file") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None


def parse_file(path: str | Path) -> Group:
    return parse_text(read_text(path), str(path))
