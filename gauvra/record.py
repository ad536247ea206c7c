import sys


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines + [rule])


def rewrite(path, marker, parts):
    """Replace what follows the marker line of a document by the generated parts."""
    text = path.read_text() if path.exists() else ""
    path.write_text(text.split(marker)[0] + "\n".join([marker, ""] + parts).rstrip() + "\n")


def main(argv, program, run, record):
    actions = {"run": run, "record": record}
    if len(argv) != 1 or argv[0] not in actions:
        print(f"usage: python3 -m {program} run|record", file=sys.stderr)
        return 2
    return actions[argv[0]]()
