import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0
    source: str = ""

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self):
        return f"{self.source or 'Liberty'} line {self.line}"

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def get(self, kind, name=None):
        group = self.find(kind, name)
        if group is None:
            label = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{self.kind} {self.name} at {self.where()} has no {label} group")
        return group

    def value(self, attribute):
        if attribute not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name} at {self.where()} has no attribute {attribute}")
        return self.attributes[attribute]

    def number(self, attribute):
        text = self.value(attribute)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(
                f"{self.kind} {self.name} at {self.where()}: {attribute} is not a number: {text!r}"
            ) from None

    def arguments(self, attribute):
        """Argument lists of every complex attribute of that name, in file order."""
        return [args for name, args in self.complex if name == attribute]

    def single(self, attribute):
        found = self.arguments(attribute)
        if len(found) != 1:
            raise LibertyError(
                f"{self.kind} {self.name} at {self.where()} has {len(found)} {attribute} attributes, expected one"
            )
        return found[0]


_TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f\v]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
    """,
    re.X | re.S,
)


def tokenize(text, first_line=1, source=""):
    """Tokens as (kind, text, line); kind is 'word', 'string' or the punctuation itself."""
    tokens = []
    line = first_line
    position = 0
    end = len(text)
    while position < end:
        match = _TOKEN.match(text, position)
        if match is None:
            character = text[position]
            if character == '"':
                raise LibertyError(f"{source or 'Liberty'} line {line}: unterminated string")
            if text.startswith("/*", position):
                raise LibertyError(f"{source or 'Liberty'} line {line}: unterminated comment")
            raise LibertyError(f"{source or 'Liberty'} line {line}: unexpected character {character!r}")
        kind = match.lastgroup
        piece = match.group()
        if kind == "string":
            tokens.append(("string", re.sub(r"\\\r?\n", "", piece[1:-1]), line))
        elif kind == "punct":
            tokens.append((piece, piece, line))
        elif kind == "word":
            tokens.append(("word", piece, line))
        line += piece.count("\n")
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, tokens, source, end_line):
        self.tokens = tokens
        self.index = 0
        self.source = source or "Liberty"
        self.end_line = end_line

    def fail(self, line, message):
        raise LibertyError(f"{self.source} line {line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail(self.end_line, "unexpected end of text")
        self.index += 1
        return token

    def body(self, group, closed):
        while True:
            token = self.peek()
            if token is None:
                if closed:
                    self.fail(self.end_line, f"group {group.kind} ({group.name}) opened at line {group.line} is not closed")
                return
            if token[0] == "}":
                self.index += 1
                return
            if token[0] == ";":
                self.index += 1
                continue
            self.statement(group)

    def statement(self, parent, closed=True):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(line, f"expected an attribute or group name, found {name!r}")
        separator = self.take()
        if separator[0] == ":":
            parent.attributes[name] = self.simple_value(name, line)
        elif separator[0] == "(":
            args = self.arguments(line)
            following = self.peek()
            if following is not None and following[0] == "{":
                self.index += 1
                group = Group(name, args, line=line, source=self.source)
                parent.groups.append(group)
                self.body(group, closed)
            else:
                parent.complex.append((name, args))
                if following is not None and following[0] == ";":
                    self.index += 1
        else:
            self.fail(separator[2], f"expected ':' or '(' after {name}, found {separator[1]!r}")

    def simple_value(self, name, line):
        pieces = []
        while True:
            token = self.peek()
            if token is None or token[0] in "{}" or (pieces and token[2] != line):
                break
            self.index += 1
            if token[0] == ";":
                break
            if token[0] not in ("word", "string"):
                self.fail(token[2], f"unexpected {token[1]!r} in the value of {name}")
            pieces.append(token[1])
            line = token[2]
        if not pieces:
            self.fail(line, f"attribute {name} has no value")
        return " ".join(pieces)

    def arguments(self, line):
        args = []
        current = []
        while True:
            kind, text, token_line = self.take()
            if kind == ")":
                break
            if kind == ",":
                args.append(" ".join(current))
                current = []
            elif kind in ("word", "string"):
                current.append(text)
            else:
                self.fail(token_line, f"unexpected {text!r} in an argument list opened at line {line}")
        if current or args:
            args.append(" ".join(current))
        return args


def parse(text, first_line=1, source="", open_ending=False):
    """Parse one group; with open_ending its closing brace may be missing (a cut-off header)."""
    tokens = tokenize(text, first_line, source)
    end_line = first_line + text.count("\n")
    parser = _Parser(tokens, source, end_line)
    root = Group("", [], line=first_line, source=parser.source)
    parser.statement(root, closed=not open_ending)
    if not root.groups:
        parser.fail(first_line, "expected a group")
    group = root.groups[0]
    if parser.peek() is not None:
        kind, piece, line = parser.peek()
        parser.fail(line, f"text after the end of group {group.kind} ({group.name}): {piece!r}")
    return group


_SKELETON = re.compile(r'"|/\*|[{}]|\bcell\s*\(')
_STRING = re.compile(r'"(?:[^"\\\n]|\\.)*"', re.S)
_CELL_OPENING = re.compile(r'\bcell\s*\(\s*"?\Z')
_BLANK = re.compile(r"(?:\s+|/\*.*?\*/)*", re.S)


class LibertyFile:
    """A Liberty file read as text; groups are parsed only where asked for."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as problem:
            raise LibertyError(f"cannot read Liberty file {self.path}: {problem}") from None
        self.source = self.path.name

    def line_of(self, position):
        return self.text.count("\n", 0, position) + 1

    def fail(self, position, message):
        raise LibertyError(f"{self.source} line {self.line_of(position)}: {message}")

    def _events(self, start):
        """Braces and cell openings from start on, skipping strings and comments."""
        text = self.text
        position = start
        while True:
            match = _SKELETON.search(text, position)
            if match is None:
                return
            piece = match.group()
            if piece == '"':
                string = _STRING.match(text, match.start())
                if string is None:
                    self.fail(match.start(), "unterminated string")
                position = string.end()
            elif piece == "/*":
                close = text.find("*/", match.end())
                if close < 0:
                    self.fail(match.start(), "unterminated comment")
                position = close + 2
            else:
                yield piece[0], match.start()
                position = match.end()

    def header(self):
        """The library group with everything before its first cell."""
        opened = []
        end = len(self.text)
        for piece, position in self._events(0):
            if piece == "{":
                opened.append(position)
            elif piece == "}":
                if not opened:
                    self.fail(position, "unmatched '}'")
                opened.pop()
            elif opened:
                if len(opened) > 1:
                    self.fail(opened[-1], f"group is not closed before the cell at line {self.line_of(position)}")
                end = position
                break
        else:
            if opened:
                self.fail(opened[-1], "group is not closed at the end of the file")
        return parse(self.text[:end], 1, self.source, open_ending=True)

    def cell(self, name):
        opening = self._find_cell(name)
        if opening is None:
            raise LibertyError(f"{self.source}: no cell {name}")
        start, brace = opening
        depth = 0
        for piece, position in self._events(brace):
            if piece == "{":
                depth += 1
            elif piece == "}":
                depth -= 1
                if depth == 0:
                    end = position + 1
                    break
            else:
                self.fail(start, f"cell {name} is not closed before the cell at line {self.line_of(position)}")
        else:
            self.fail(start, f"cell {name} is not closed at the end of the file")
        if _BLANK.match(self.text, end).end() == len(self.text):
            self.fail(start, f"cell {name} is not closed (its group takes the library's closing brace)")
        return parse(self.text[start:end], self.line_of(start), self.source)

    def _find_cell(self, name):
        # the search is keyed on the name, a literal, which is far faster than a pattern led by 'cell'
        tail = re.compile(re.escape(name) + r'"?\s*\)\s*\{')
        for match in tail.finditer(self.text):
            before = _CELL_OPENING.search(self.text, max(0, match.start() - 40), match.start())
            if before is not None:
                return before.start(), match.end() - 1
        return None

    def cell_names(self):
        return re.findall(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', self.text)
