import textwrap

WIDTH = 79


def table(caption, header, rows):
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    body = [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule]
    return [f".. table:: {caption}", "", *("   " + text for text in body), ""]


def heading(title, mark="="):
    return [title, mark * len(title), ""]


def paragraph(text):
    return [textwrap.fill(text, WIDTH, break_on_hyphens=False, break_long_words=False), ""]
