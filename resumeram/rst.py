# ============================================================================
# rst.py : simple tables for the generated documents
# ============================================================================


def table(headers, rows):
    """Lines of an rst simple table, each column as wide as its widest cell."""
    widths = [max(len(headers[column]), *(len(row[column]) for row in rows)) for column in range(len(headers))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headers), rule, *(line(row) for row in rows), rule]
