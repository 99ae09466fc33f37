"""Logic clocking: the 1 GHz modules load only on the enable"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# The flow times the paths between the registers of these modules with a multicycle of
# two, which holds only while every one of their registers loads on the enable alone.
ENABLE_MODULES = ("prbs7_check", "threshold_search", "ctle_search", "bringup")
EVERY_EDGE_MODULES = ("deser", "regs", "wespa_logic")


def report(message):
    print(f"[clocking test] {message}", flush=True)


class ClockingError(ValueError):
    """A register block of a 1 GHz module loads without the enable, or cannot be read."""


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_$]*|'[0-9a-zA-Z]+|\d+|<=|==|!=|>=|&&|\|\||\S", text)


def statement_end(words, start):
    """Return the index after the statement that begins at words[start]."""
    word = words[start]
    if word == "begin":
        depth = 0
        for index in range(start, len(words)):
            if words[index] in ("begin", "case", "fork"):
                depth += 1
            elif words[index] in ("end", "endcase", "join"):
                depth -= 1
                if depth == 0:
                    return index + 1
        raise ClockingError("a begin has no end")
    if word == "if":
        close = condition_end(words, start + 1)
        after = statement_end(words, close)
        if after < len(words) and words[after] == "else":
            return statement_end(words, after + 1)
        return after
    if word == "case":
        depth = 0
        for index in range(start, len(words)):
            if words[index] == "case":
                depth += 1
            elif words[index] == "endcase":
                depth -= 1
                if depth == 0:
                    return index + 1
        raise ClockingError("a case has no endcase")
    for index in range(start, len(words)):
        if words[index] == ";":
            return index + 1
    raise ClockingError("a statement has no semicolon")


def condition_end(words, start):
    """Return the index after the parenthesised condition that begins at words[start]."""
    if words[start] != "(":
        raise ClockingError(f"expected a condition, found {words[start]!r}")
    depth = 0
    for index in range(start, len(words)):
        depth += {"(": 1, ")": -1}.get(words[index], 0)
        if depth == 0:
            return index + 1
    raise ClockingError("a condition has no closing parenthesis")


def loads_on_enable(words, start):
    """Return whether the statement at words[start] changes registers only under if (enable).

    Accepted forms are `if (enable) S`, `if (!reset_n) R else if (enable) S` and either
    inside one begin-end, where R is the reset branch.
    """
    if words[start] == "begin":
        end = statement_end(words, start)
        inner = start + 1
        if statement_end(words, inner) != end - 1:
            return False
        return loads_on_enable(words, inner)
    if words[start] != "if":
        return False
    close = condition_end(words, start + 1)
    condition = words[start + 2:close - 1]
    if condition == ["enable"]:
        after = statement_end(words, close)
        return after >= len(words) or words[after] != "else"
    if condition == ["!", "reset_n"]:
        after = statement_end(words, close)
        if after >= len(words) or words[after] != "else":
            return False
        return loads_on_enable(words, after + 1)
    return False


def register_blocks(text):
    """Return (line, statement tokens) of every always_ff block of a module's text."""
    text = strip_comments(text)
    blocks = []
    for match in re.finditer(r"\balways_ff\s*@\s*\(([^)]*)\)", text):
        words = tokens(text[match.end():])
        end = statement_end(words, 0)
        blocks.append((text.count("\n", 0, match.start()) + 1, words[:end]))
    return blocks


def check_module(path):
    """Raise unless every always_ff block of the file loads only on the enable; return their count."""
    blocks = register_blocks(pathlib.Path(path).read_text())
    if not blocks:
        raise ClockingError(f"{path} has no always_ff block")
    for line, words in blocks:
        if not loads_on_enable(words, 0):
            raise ClockingError(f"{path}:{line}: a register block loads without the enable")
    return len(blocks)


@pytest.mark.parametrize("module", ENABLE_MODULES)
def test_enable_modules_load_on_the_enable_alone(module):
    count = check_module(RTL / f"{module}.sv")
    report(f"{module}: {count} register blocks, each under if (enable)")


@pytest.mark.parametrize("module", EVERY_EDGE_MODULES)
def test_every_edge_modules_are_seen_to_fail(module):
    # These modules load on every edge, so the check must reject each of them
    with pytest.raises(ClockingError):
        check_module(RTL / f"{module}.sv")
    report(f"{module}: rejected, as it loads on every edge")


GOOD = """
module good;
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      a <= 1'b0;
    end else if (enable) begin
      if (b) a <= 1'b1;
    end
  end
  always_ff @(posedge clk_2g) begin
    if (enable) c <= d;
  end
  always_ff @(posedge clk_2g) if (enable) e <= f;
endmodule
"""


def test_accepted_forms(tmp_path):
    path = tmp_path / "good.sv"
    path.write_text(GOOD)
    assert check_module(path) == 3


@pytest.mark.parametrize("body", [
    # A register beside the enabled block
    "begin if (!reset_n) a <= 0; else if (enable) a <= b; c <= d; end",
    # An else that loads when the enable is low
    "begin if (enable) a <= b; else a <= c; end",
    # Another condition in place of the enable
    "begin if (!reset_n) a <= 0; else if (ready) a <= b; end",
    # The enable inverted
    "begin if (!enable) a <= b; end",
    # The enable joined with another term
    "begin if (enable || ready) a <= b; end",
    # No condition at all
    "begin a <= b; end",
])
def test_rejected_forms(tmp_path, body):
    path = tmp_path / "bad.sv"
    path.write_text(f"module bad;\n  always_ff @(posedge clk_2g or negedge reset_n) {body}\nendmodule\n")
    with pytest.raises(ClockingError):
        check_module(path)


def test_garbled_and_empty_files_fail(tmp_path):
    path = tmp_path / "cut.sv"
    path.write_text("module cut;\n  always_ff @(posedge clk_2g) begin\n    if (enable) begin a <= b;\n")
    with pytest.raises(ClockingError):
        check_module(path)
    path.write_text("module empty;\nendmodule\n")
    with pytest.raises(ClockingError):
        check_module(path)
