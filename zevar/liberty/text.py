# ---------------------------------------------------------------------------
#  text.py                 numbers and indented groups of Liberty text
# ---------------------------------------------------------------------------

import numpy as np

# Decimals of every table value and index, in the library's units.
DIGITS = 7


def fixed(value):
    text = f"{float(value):.{DIGITS}f}"
    return "0." + "0" * DIGITS if text == "-0." + "0" * DIGITS else text


def short(value):
    return f"{float(value):g}"


def _row(values, width):
    return ", ".join(fixed(v).rjust(width) for v in values)


class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append(("  " * self.depth + text) if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attributes(self, pairs):
        width = max(len(name) for name, _ in pairs)
        for name, value in pairs:
            self.line(f"{name.ljust(width)} : {value};")

    def table(self, group, template, index_1, index_2, values, extra=()):
        self.open(f'{group} ("{template}")')
        for name, value in extra:
            self.line(f"{name} : {value};")
        self.index(index_1, index_2)
        width = max(len(fixed(v)) for v in np.ravel(values))
        rows = [f'"{_row(row, width)}"' for row in values]
        lead = "values ("
        for number, row in enumerate(rows):
            start = lead if number == 0 else " " * len(lead)
            end = ");" if number == len(rows) - 1 else ", \\"
            self.line(start + row + end)
        self.close()

    def index(self, index_1, index_2):
        self.line(f'index_1 ("{", ".join(fixed(v) for v in index_1)}");')
        self.line(f'index_2 ("{", ".join(fixed(v) for v in index_2)}");')

    def text(self):
        return "\n".join(self.lines) + "\n"
