"""Placing a writer's rows in UNMET.md: figure rows belong to the file's first table (the
figures), after its other rows; the sections below it (ids not yet built, damaged copies)
are kept as they are."""


def place(kept, rows):
    """Lines of UNMET.md: 'kept' (every line but the writer's own rows) with 'rows' added at
    the end of the first table."""
    start = next((i for i, ln in enumerate(kept) if ln.startswith("|")), None)
    if start is None:
        return kept + rows
    end = start
    while end < len(kept) and kept[end].startswith("|"):
        end += 1
    return kept[:end] + rows + kept[end:]
