import re

PUNCTUATION = "{}():;,"
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
GRID_TOLERANCE = 1e-6


class LibertyError(Exception):
    pass


# TOKENS

def tokens(text, source):
    """(kind, text, line) for each word, string and punctuation mark. A backslash before a line end
    joins the lines, as in a values table."""
    found = []
    line = 1
    index = 0
    size = len(text)
    while index < size:
        char = text[index]
        if char == "\n":
            line += 1
            index += 1
        elif char in " \t\r\f":
            index += 1
        elif char == "\\":
            rest = index + 1
            while rest < size and text[rest] in " \t\r":
                rest += 1
            if rest >= size or text[rest] != "\n":
                raise LibertyError(f"{source} line {line}: a backslash must end its line")
            index = rest
        elif text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise LibertyError(f"{source} line {line}: comment not closed")
            line += text.count("\n", index, end)
            index = end + 2
        elif char == '"':
            end = index + 1
            while end < size and text[end] != '"':
                if text[end] == "\n":
                    raise LibertyError(f"{source} line {line}: string not closed on its line")
                end += 1
            if end >= size:
                raise LibertyError(f"{source} line {line}: string not closed")
            found.append(("string", text[index + 1:end], line))
            index = end + 1
        elif char in PUNCTUATION:
            found.append(("mark", char, line))
            index += 1
        else:
            end = index
            while end < size and not text[end].isspace() and text[end] not in PUNCTUATION + '"\\':
                end += 1
            found.append(("word", text[index:end], line))
            index = end
    return found


# GROUPS

class Group:
    def __init__(self, kind, names, line, source):
        self.kind = kind
        self.names = names
        self.line = line
        self.source = source
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self):
        label = f"{self.kind} ({', '.join(self.names)})"
        return f"{self.source} line {self.line}, {label}"

    def groups_of(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def group(self, kind, name):
        matches = [group for group in self.groups_of(kind) if group.name == name]
        if not matches:
            raise LibertyError(f"{self.where()}: no {kind} {name}")
        if len(matches) > 1:
            raise LibertyError(f"{self.where()}: {len(matches)} groups {kind} ({name})")
        return matches[0]

    def only(self, kind):
        matches = self.groups_of(kind)
        if len(matches) != 1:
            raise LibertyError(f"{self.where()}: {len(matches)} {kind} groups, one expected")
        return matches[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where()}: no attribute {name}")
        return self.attributes[name]

    def number(self, name):
        return number(self.attribute(name), f"{self.where()}: {name}")

    def complex_values(self, name):
        """The arguments of the one complex attribute NAME."""
        uses = self.complex.get(name, [])
        if len(uses) != 1:
            raise LibertyError(f"{self.where()}: {len(uses)} complex attributes {name}, one expected")
        return uses[0]


def number(text, place):
    text = text.strip()
    if not NUMBER.match(text):
        raise LibertyError(f"{place}: '{text}' is not a number")
    return float(text)


def numbers(arguments, place):
    """The numbers of a list like ("1, 2, 3"), or of several quoted rows taken together."""
    values = []
    for argument in arguments:
        for item in argument.split(","):
            values.append(number(item, place))
    return values


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            last = self.tokens[-1][2] if self.tokens else 1
            raise LibertyError(f"{self.source} line {last}: the file ends inside a statement")
        self.position += 1
        return token

    def expect(self, mark):
        kind, text, line = self.take()
        if kind != "mark" or text != mark:
            raise LibertyError(f"{self.source} line {line}: '{mark}' expected, found '{text}'")

    def value(self):
        kind, text, line = self.take()
        if kind == "mark":
            raise LibertyError(f"{self.source} line {line}: a value expected, found '{text}'")
        return text

    def arguments(self):
        values = []
        token = self.peek()
        if token and token[0] == "mark" and token[1] == ")":
            self.take()
            return values
        while True:
            values.append(self.value())
            kind, text, line = self.take()
            if kind == "mark" and text == ")":
                return values
            if kind != "mark" or text != ",":
                raise LibertyError(f"{self.source} line {line}: ',' or ')' expected, found '{text}'")

    def statements(self, group):
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(f"{group.where()}: not closed")
            kind, text, line = token
            if kind == "mark" and text == "}":
                self.take()
                following = self.peek()
                if following and following[0] == "mark" and following[1] == ";":
                    self.take()
                return
            if kind != "word":
                raise LibertyError(f"{self.source} line {line}: a name expected, found '{text}'")
            self.take()
            self.statement(group, text, line)

    def statement(self, group, name, line):
        kind, mark, mark_line = self.take()
        if kind == "mark" and mark == ":":
            value = self.value()
            self.expect(";")
            if name in group.attributes:
                raise LibertyError(f"{self.source} line {line}: {name} given twice in {group.where()}")
            group.attributes[name] = value
            return
        if kind != "mark" or mark != "(":
            raise LibertyError(f"{self.source} line {mark_line}: ':' or '(' expected after {name}, "
                               f"found '{mark}'")
        values = self.arguments()
        kind, mark, mark_line = self.take()
        if kind == "mark" and mark == ";":
            group.complex.setdefault(name, []).append(values)
        elif kind == "mark" and mark == "{":
            child = Group(name, values, line, self.source)
            group.groups.append(child)
            self.statements(child)
        else:
            raise LibertyError(f"{self.source} line {mark_line}: ';' or '{{' expected after {name} (...), "
                               f"found '{mark}'")

    def library(self):
        kind, text, line = self.take()
        if kind != "word" or text != "library":
            raise LibertyError(f"{self.source} line {line}: the file must begin with a library group")
        self.expect("(")
        names = self.arguments()
        self.expect("{")
        library = Library(names, line, self.source)
        self.statements(library)
        extra = self.peek()
        if extra is not None:
            raise LibertyError(f"{self.source} line {extra[2]}: '{extra[1]}' after the library group")
        return library


# TABLES

class Table:
    def __init__(self, group, index_1, index_2, rows):
        self.group = group
        self.index_1 = index_1
        self.index_2 = index_2
        self.rows = rows

    def at(self, first, second=None):
        """The value at a grid point; a point between grid lines is refused."""
        row = grid_position(self.index_1, first, f"{self.group.where()}: index_1")
        if not self.index_2:
            if second is not None:
                raise LibertyError(f"{self.group.where()}: a table of one index read with two")
            return self.rows[0][row]
        if second is None:
            raise LibertyError(f"{self.group.where()}: a table of two indices read with one")
        column = grid_position(self.index_2, second, f"{self.group.where()}: index_2")
        return self.rows[row][column]


def grid_position(index, value, place):
    for position, point in enumerate(index):
        if abs(point - value) <= GRID_TOLERANCE * max(abs(point), abs(value), 1e-30):
            return position
    raise LibertyError(f"{place}: {value} is not a grid point of {index}")


def increasing(values, place):
    if not values:
        raise LibertyError(f"{place}: empty")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{place}: {values} does not increase")
    return values


# LIBRARY

class Library(Group):
    def __init__(self, names, line, source):
        super().__init__("library", names, line, source)

    def cell(self, name):
        return self.group("cell", name)

    def template(self, name):
        for kind in ("lu_table_template", "power_lut_template"):
            for group in self.groups_of(kind):
                if group.name == name:
                    return group
        raise LibertyError(f"{self.source}: no table template {name}")

    def table(self, group):
        """A lookup table; an index that the table omits comes from its template."""
        place = group.where()
        template = self.template(group.name) if group.names and group.name != "scalar" else None

        def index(name):
            if name in group.complex:
                return numbers(group.complex_values(name), f"{place}: {name}")
            if template is not None and name in template.complex:
                return numbers(template.complex_values(name), f"{template.where()}: {name}")
            return []

        index_1 = increasing(index("index_1"), f"{place}: index_1")
        index_2 = index("index_2")
        if index_2:
            increasing(index_2, f"{place}: index_2")
        rows = [numbers([row], f"{place}: values") for row in group.complex_values("values")]
        if index_2:
            if len(rows) != len(index_1):
                raise LibertyError(f"{place}: {len(rows)} rows of values, index_1 has {len(index_1)}")
            for number_of_row, row in enumerate(rows, start=1):
                if len(row) != len(index_2):
                    raise LibertyError(f"{place}: row {number_of_row} has {len(row)} values, "
                                       f"index_2 has {len(index_2)}")
        else:
            if len(rows) != 1 or len(rows[0]) != len(index_1):
                count = sum(len(row) for row in rows)
                raise LibertyError(f"{place}: {count} values, index_1 has {len(index_1)}")
        return Table(group, index_1, index_2, rows)

    def unit(self, name):
        """A unit attribute as text without spaces and quotes, such as 1ns or 1,pf."""
        if name in self.attributes:
            text = self.attributes[name]
        else:
            text = ",".join(self.complex_values(name))
        return text.replace(" ", "").lower()


def pin(cell, name):
    return cell.group("pin", name)


def timing(pin_group, related):
    arcs = [group for group in pin_group.groups_of("timing") if group.attributes.get("related_pin") == related]
    if len(arcs) != 1:
        raise LibertyError(f"{pin_group.where()}: {len(arcs)} timing groups from {related}, one expected")
    return arcs[0]


def leakage(cell):
    """(when, value) of each leakage_power group of the cell."""
    states = []
    for group in cell.groups_of("leakage_power"):
        states.append((group.attribute("when"), group.number("value")))
    if not states:
        raise LibertyError(f"{cell.where()}: no leakage_power group")
    return states


def parse(text, source="text"):
    return Parser(text, source).library()


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, path)
