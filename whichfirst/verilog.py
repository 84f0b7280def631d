# Behavioural Verilog writer

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

from whichfirst import cdl, libparse
from whichfirst.libparse import LibertyError

GENERATOR = "whichfirst.verilog"
CONFIG = "signoff/whichfirst.toml"
LIBERTY = "views/lib/whichfirst_typ_1p20V_25C.lib"
SUPPLIES = ("VDD", "VSS")
NANOSECOND = Decimal("1e-9")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
OPERATOR = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'*&+|^()]))")
LEVELS = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}
INPUT_CODES = ("L", "H", "-")
STATE_CODES = ("L", "H", "-")
NEXT_CODES = ("L", "H", "N", "X")
LATCH_KEYS = {"enable", "data_in", "preset", "clear", "clear_preset_var1", "clear_preset_var2"}
DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "preset", "clear",
               "rising_edge", "falling_edge")
CHECK_TYPES = {
    "setup_rising": ("setuphold", "setup", "posedge"), "setup_falling": ("setuphold", "setup", "negedge"),
    "hold_rising": ("setuphold", "hold", "posedge"), "hold_falling": ("setuphold", "hold", "negedge"),
    "recovery_rising": ("recrem", "recovery", "posedge"), "recovery_falling": ("recrem", "recovery", "negedge"),
    "removal_rising": ("recrem", "removal", "posedge"), "removal_falling": ("recrem", "removal", "negedge"),
    "min_pulse_width": ("width", "width", None), "minimum_period": ("period", "period", None),
}
CONSTRAINT_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


class VerilogError(Exception):
    pass


class Expression:
    """Liberty boolean expression turned into Verilog operators, fully parenthesised."""

    def __init__(self, text, names, where):
        self.text = text
        self.where = where
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = OPERATOR.match(text, position)
            if not match:
                self.fail(f"cannot read {text[position:].strip()[:1]!r}")
            self.tokens.append(match.group(match.lastindex))
            if match.lastindex == 1 and match.group(1) not in names:
                self.fail(f"{match.group(1)} is not a pin or state of the cell")
            position = match.end()
        self.position = 0
        if not self.tokens:
            self.fail("it is empty")
        self.verilog = self.either()
        if self.position < len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.position]!r}")

    def fail(self, message):
        raise VerilogError(f"{self.where}: expression {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("it ends too early")
        self.position += 1
        return token

    def chain(self, operators, verilog, operand):
        terms = [operand()]
        while self.peek() in operators:
            self.take()
            terms.append(operand())
        return terms[0] if len(terms) == 1 else "(" + f" {verilog} ".join(terms) + ")"

    def either(self):
        return self.chain(("+", "|"), "|", self.both)

    def both(self):
        return self.chain(("*", "&"), "&", self.exclusive)

    def exclusive(self):
        return self.chain(("^",), "^", self.unary)

    def unary(self):
        if self.peek() == "!":
            self.take()
            return "~" + self.unary()
        term = self.atom()
        while self.peek() == "'":
            self.take()
            term = "~" + term
        return term

    def atom(self):
        token = self.take()
        if token == "(":
            inner = self.either()
            if self.take() != ")":
                self.fail("a parenthesis is not closed")
            return inner if inner.startswith("(") or IDENTIFIER.fullmatch(inner) else f"({inner})"
        if token in ("0", "1"):
            return f"1'b{token}"
        if IDENTIFIER.fullmatch(token):
            return token
        self.fail(f"unexpected {token!r}")


def expression(text, names, where="Liberty"):
    """Verilog for a Liberty boolean expression over the given names."""
    return Expression(text, names, where).verilog


def compare(term, operator, level):
    """A comparison with the term in parentheses unless it is a name or already enclosed."""
    if not (IDENTIFIER.fullmatch(term) or term.startswith("(")):
        term = f"({term})"
    return f"{term} {operator} {level}"


def agree(node, first, second):
    """What two possible writes of a node agree on, else unknown; None keeps the node."""
    if first == second:
        return first
    level = first or second
    if None in (first, second) and level != LEVELS["X"]:
        return f"({node} === {level}) ? {level} : 1'bx"
    return LEVELS["X"]


def bare(text):
    """Drop the outer parentheses of a whole expression."""
    return text[1:-1] if text.startswith("(") and text.endswith(")") else text


def cell_ports(cell, config=CONFIG):
    """Signal ports of a cell in the order of its [[cell]] entry."""
    try:
        return [port for port in cdl.cell_ports(cell, config) if port not in SUPPLIES]
    except cdl.CdlError as error:
        raise VerilogError(str(error)) from None


class Writer:
    """One cell of a Liberty library as a behavioural Verilog module."""

    def __init__(self, cell, liberty, config):
        self.cell = cell
        self.liberty = Path(liberty)
        self.library = libparse.parse(liberty)
        self.group = libparse.find_cell(self.library, cell)
        if self.group is None:
            raise VerilogError(f"{liberty}: there is no cell {cell}")
        self.factor = libparse.time_unit(self.library) / NANOSECOND
        self.ports = cell_ports(cell, config)
        self.config = config
        self.read_pins()
        self.nodes = []
        self.sources = {}
        self.logic = self.storage()

    def fail(self, group, message):
        raise VerilogError(f"{self.liberty} line {group.line}: cell {self.cell}: {message}")

    def read_pins(self):
        """Pin groups and directions, checked against the configured ports."""
        supplies = {name for group in self.group.find("pg_pin") for name in group.args}
        self.pins = libparse.pins(self.group)
        self.ports = [port for port in self.ports if port not in supplies]
        self.directions = {}
        for port in self.ports:
            if port not in self.pins:
                raise VerilogError(f"{self.liberty}: cell {self.cell} has no pin {port}, "
                                   f"which {self.config} lists among its ports")
            direction = self.pins[port].attribute("direction")
            if direction not in ("input", "output"):
                self.fail(self.pins[port], f"pin {port} has direction {direction!r}, expected input or output")
            self.directions[port] = direction
        for name, group in self.pins.items():
            if group.attribute("direction") != "internal" and name not in self.ports:
                self.fail(group, f"pin {name} is not among the ports {' '.join(self.ports)} of {self.config}")

    def expression(self, group, text, names=None):
        names = names if names is not None else set(self.directions) | set(self.nodes)
        return Expression(text, names, f"{self.liberty} line {group.line}: cell {self.cell}").verilog

    def storage(self):
        """The always block of the cell's state, if it has any."""
        forms = [group for group in self.group.groups
                 if group.kind in ("latch", "statetable", "ff", "ff_bank", "latch_bank")]
        if len(forms) > 1:
            self.fail(forms[1], f"has more than one storage group ({forms[0].kind} and {forms[1].kind})")
        if not forms:
            return []
        if forms[0].kind == "latch":
            return self.latch(forms[0])
        if forms[0].kind == "statetable":
            return self.statetable(forms[0])
        self.fail(forms[0], f"storage group {forms[0].title()} is not a latch or statetable form that the "
                            "writer supports")

    def both_codes(self, group, name):
        code = group.attribute(name, "X")
        if code not in LEVELS and code != "N":
            self.fail(group, f"{name} is {code!r}; the writer supports L, H, N and X")
        return LEVELS.get(code)

    def latch(self, group):
        if len(group.args) != 2 or not all(IDENTIFIER.fullmatch(name) for name in group.args):
            self.fail(group, f"latch names {', '.join(group.args)}, expected two state names")
        unknown = [name for name, _ in group.attributes if name not in LATCH_KEYS]
        if unknown or group.groups:
            self.fail(group, f"latch attribute {(unknown or [group.groups[0].kind])[0]} is not supported")
        node, inverse = group.args
        self.nodes = [node, inverse]
        names = set(self.directions)
        found = {key: group.attribute(key) for key in ("enable", "data_in", "preset", "clear")}
        terms = {key: self.expression(group, text, names) for key, text in found.items() if text is not None}
        if ("enable" in terms) != ("data_in" in terms):
            self.fail(group, "latch has only one of enable and data_in")

        # drop an enable that never opens the latch, as on a set/reset latch
        if terms.get("enable") == "1'b0":
            del terms["enable"], terms["data_in"]
        if not terms:
            self.fail(group, "latch has no enable, preset or clear")

        # Set both states, skipping a state that keeps its value
        def assign(first, second):
            parts = [f"{name} = {value}; " for name, value in ((node, first), (inverse, second)) if value]
            return "begin " + "".join(parts) + "end"

        # Let clear and preset override the enable
        asserted = {key: compare(terms[key], "===", "1'b1") for key in ("clear", "preset") if key in terms}
        written = {"clear": ("1'b0", "1'b1"), "preset": ("1'b1", "1'b0")}
        branches = []
        if len(asserted) == 2:
            both = (self.both_codes(group, "clear_preset_var1"), self.both_codes(group, "clear_preset_var2"))
            branches.append((f"{asserted['clear']} && {asserted['preset']}", assign(*both)))
        for key, other in (("clear", "preset"), ("preset", "clear")):
            if key not in asserted:
                continue

            # With the other input unknown, write only what both of its values give
            merged = written[key]
            if other in asserted:
                merged = tuple(agree(name, own, shared) for name, own, shared in zip((node, inverse), merged, both))
            if merged == written[key]:
                branches.append((asserted[key], assign(*merged)))
                continue
            branches.append((f"{asserted[key]} && {compare(terms[other], '===', LEVELS['L'])}",
                             assign(*written[key])))

            # An all-unknown result falls to the unknown branch below
            if set(merged) != {LEVELS["X"]}:
                branches.append((asserted[key], assign(*merged)))
        if asserted:
            unknown = " || ".join(compare(terms[key], "!==", "1'b0") for key in asserted)
            branches.append((unknown, assign("1'bx", "1'bx")))
        if "enable" in terms:
            data = terms["data_in"]
            self.sources = {node: data, inverse: f"~{data}"}
            branches.append((compare(terms["enable"], "===", "1'b1"), assign(data, f"~{data}")))
            branches.append((compare(terms["enable"], "!==", "1'b0"),
                             assign(f"({node} === {data}) ? {node} : 1'bx", f"~{node}")))
        return self.always(branches, None)

    def statetable(self, group):
        if len(group.args) != 2:
            self.fail(group, "statetable needs a list of inputs and a list of states")
        inputs, nodes = group.args[0].split(), group.args[1].split()
        self.nodes = nodes
        for name in inputs:
            if name not in self.directions and name not in nodes:
                self.fail(group, f"statetable input {name} is not a pin of the cell")
        table = group.attribute("table")
        if not isinstance(table, str):
            self.fail(group, "statetable has no table string")

        # Turn each row into one branch
        branches = []
        for row in table.split(","):
            fields = [part.split() for part in row.split(":")]
            shape = [len(inputs), len(nodes), len(nodes)]
            if [len(part) for part in fields] != shape:
                self.fail(group, f"statetable row {row.strip()!r} does not have {shape[0]} inputs, "
                                 f"{shape[1]} states and {shape[2]} next states")
            entries, current, following = fields
            checks = list(zip(inputs, entries, [INPUT_CODES] * len(inputs)))
            checks += list(zip(nodes, current, [STATE_CODES] * len(nodes)))
            terms = []
            for name, code, allowed in checks:
                if code not in allowed:
                    self.fail(group, f"statetable row {row.strip()!r} uses {code!r} for {name}; "
                                     f"the writer supports {', '.join(allowed)}")
                if code != "-":
                    terms.append(f"{name} === {LEVELS[code]}")
            parts = []
            for name, code in zip(nodes, following):
                if code not in NEXT_CODES:
                    self.fail(group, f"statetable row {row.strip()!r} gives next state {code!r}; "
                                     f"the writer supports {', '.join(NEXT_CODES)}")
                if code != "N":
                    parts.append(f"{name} = {LEVELS[code]}; ")
            branches.append((" && ".join(terms) or "1'b1", "begin " + "".join(parts) + "end"))
        unknown = "begin " + "".join(f"{name} = 1'bx; " for name in nodes) + "end"
        return self.always(branches, unknown)

    def always(self, branches, otherwise):
        lines = [f"  reg {', '.join(self.nodes)};", "", "  always @* begin"]
        for number, (condition, body) in enumerate(branches):
            lines.append(f"    {'if' if number == 0 else 'else if'} ({condition}) {body}")
        if otherwise:
            lines.append(f"    else {otherwise}")
        lines.append("  end")
        return lines

    def outputs(self):
        lines = []
        for port in self.ports:
            if self.directions[port] != "output":
                continue
            pin = self.pins[port]
            text = pin.attribute("function") or pin.attribute("state_function")
            if text is None:
                self.fail(pin, f"output {port} has no function or state_function")
            if pin.attribute("three_state") is not None:
                self.fail(pin, f"output {port} is three-state, which the writer does not support")
            lines.append(f"  assign {port} = {bare(self.expression(pin, text))};")
        return lines

    def value(self, timing, kind):
        """First table entry of a timing group's table in ns, or None without the table."""
        tables = timing.find(kind)
        if not tables:
            return None
        number = Decimal(repr(libparse.read_table(tables[0], self.library).first)) * self.factor
        return format(number.normalize(), "f")

    def related(self, pin, timing):
        names = (timing.attribute("related_pin") or "").split()
        if not names:
            self.fail(timing, f"timing group of pin {pin} has no related_pin")
        for name in names:
            if name not in self.directions:
                self.fail(timing, f"timing group of pin {pin} relates to {name}, which is not a port")
        return names

    def condition(self, timing):
        text = timing.attribute("when")
        return None if text is None else bare(self.expression(timing, text, set(self.directions)))

    def path(self, port, timing):
        """Module path lines of one delay arc."""
        kind = timing.attribute("timing_type", "combinational")
        if kind not in DELAY_TYPES:
            self.fail(timing, f"output {port} has timing_type {kind}, which the writer does not support")
        rise, fall = self.value(timing, "cell_rise"), self.value(timing, "cell_fall")
        if rise is None and fall is None:
            self.fail(timing, f"timing group of {port} ({kind}) has no cell_rise or cell_fall table")
        delays = f"({rise or fall}, {fall or rise})"
        sense = timing.attribute("timing_sense")
        condition = self.condition(timing)
        prefix = f"if ({condition}) " if condition else ""

        # Pick the edge that asserts a preset or clear, or the clock edge
        lines = []
        for name in self.related(port, timing):
            edge, source = None, None
            if kind in ("preset", "clear"):
                rising = (sense == "positive_unate") == (kind == "preset")
                edge = None if sense not in ("positive_unate", "negative_unate") else \
                    "posedge" if rising else "negedge"
                source = "1'b1" if kind == "preset" else "1'b0"
            elif kind in ("rising_edge", "falling_edge"):
                function = self.pins[port].attribute("function") or self.pins[port].attribute("state_function")
                source = self.sources.get((function or "").strip())
                edge = "posedge" if kind == "rising_edge" else "negedge"
            if edge and source:
                lines.append(f"    {prefix}({edge} {name} => ({port} : {source})) = {delays};")
            else:
                lines.append(f"    {prefix}({name} => {port}) = {delays};")
        return lines

    def checks(self, port, timing, found):
        """Collect the limits of one constraint group into found."""
        kind = timing.attribute("timing_type", "combinational")
        if kind not in CHECK_TYPES:
            self.fail(timing, f"input {port} has timing_type {kind}, which the writer does not support")
        family, role, reference = CHECK_TYPES[kind]
        condition = self.condition(timing)
        values = {edge: self.value(timing, table) for table, edge in CONSTRAINT_EDGES.items()}
        if not any(values.values()):
            self.fail(timing, f"{kind} group of {port} has no rise_constraint or fall_constraint table")
        names = [port] if family in ("width", "period") else self.related(port, timing)
        for name in names:
            for edge, value in values.items():
                if value is not None:
                    key = (family, port, edge, name, reference, condition)
                    found.setdefault(key, {})[role] = value

    def check_lines(self, found):
        lines = []
        for (family, port, edge, name, reference, condition), limits in found.items():
            event = f"{edge} {port}" + (f" &&& ({condition})" if condition else "")
            other = f"{reference} {name}"
            if family in ("width", "period"):
                lines.append(f"    ${family}({event}, {limits[family]});")
            elif family == "setuphold" and len(limits) == 2:
                lines.append(f"    $setuphold({other}, {event}, {limits['setup']}, {limits['hold']});")
            elif family == "recrem" and len(limits) == 2:
                lines.append(f"    $recrem({event}, {other}, {limits['recovery']}, {limits['removal']});")
            elif "setup" in limits:
                lines.append(f"    $setup({event}, {other}, {limits['setup']});")
            elif "hold" in limits:
                lines.append(f"    $hold({other}, {event}, {limits['hold']});")
            else:
                role = next(iter(limits))
                lines.append(f"    ${role}({event}, {other}, {limits[role]});")
        return lines

    def specify(self):
        paths = []
        found = {}
        for port in self.ports:
            for timing in self.pins[port].find("timing"):
                if self.directions[port] == "output":
                    paths += self.path(port, timing)
                else:
                    self.checks(port, timing, found)
        lines = paths + self.check_lines(found)
        return ["  specify", *lines, "  endspecify"] if lines else []

    def text(self):
        outputs = self.outputs()
        specify = self.specify()
        lines = [f"// Generated by {GENERATOR} from {self.liberty.name}; do not edit",
                 "`timescale 1ns/1ps", "`celldefine", f"module {self.cell} ({', '.join(self.ports)});"]
        lines += [f"  {self.directions[port]} {port};" for port in self.ports]
        lines += ["", "  // Function"] + self.logic + ([""] if self.logic else []) + outputs
        if specify:
            lines += ["", "  // Timing"] + specify
        lines += ["endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"


def model(cell, liberty=LIBERTY, config=CONFIG):
    """Verilog text of a cell's behavioural model."""
    return Writer(cell, liberty, config).text()


def write_verilog(cell, liberty=LIBERTY, out=None, config=CONFIG, report=None):
    """Write the model of a cell and return its path."""
    text = model(cell, liberty, config)
    out = Path(out or f"views/verilog/{cell}.v")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if report:
        report(f"wrote {out} from {liberty}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write the behavioural Verilog model of a cell.")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--liberty", default=LIBERTY, help=f"typical Liberty file, {LIBERTY} by default")
    parser.add_argument("--out", help="Verilog to write, views/verilog/CELL.v by default")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration with the cell's ports")
    args = parser.parse_args(argv)
    try:
        write_verilog(args.cell, args.liberty, args.out, args.config, report=print)
    except (VerilogError, LibertyError) as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
