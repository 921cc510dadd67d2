from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    pass


def load(gds_path):
    if not Path(gds_path).is_file():
        raise GdsError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except Exception as error:
        # klayout reports everything as RuntimeError, with the path and call appended.
        raise GdsError(f"{gds_path}: cannot read GDS ({error})") from None
    return layout


def top_cell(layout, gds_path, cell=None, several="expected one"):
    """The named cell, or the one top cell; `several` ends the message when there are more."""
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise GdsError(f"{gds_path}: no cell named {cell}")
        return found
    tops = layout.top_cells()
    if not tops:
        raise GdsError(f"{gds_path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise GdsError(f"{gds_path}: several top cells ({names}), {several}")
    return tops[0]
