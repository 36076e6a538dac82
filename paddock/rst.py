# ---------------------------------------------------------------------------
# rst.py   reStructuredText tables of the generated documents
# ---------------------------------------------------------------------------


def list_table(header, body, widths):
    """Lines of a list-table with one header row, ending in a blank line."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: %s" % " ".join(str(w) for w in widths), ""]
    for row in [header] + list(body):
        lines.append("   * - %s" % row[0])
        lines += [("     - %s" % item).rstrip() for item in row[1:]]
    return lines + [""]
