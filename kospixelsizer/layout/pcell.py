# ==========================================================================
# pcell.py   bridge to the kit's KLayout PCells
# ==========================================================================

import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

from .row import RouteError

_library = None


def _kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    python = root / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise RouteError(f"the kit's PCell library is not under {python}; set PDK_ROOT")
    return python


def library():
    """The SG13_dev PCell library, loaded once per process."""
    global _library
    if _library is None:
        python = _kit()
        for path in (python / "pycell4klayout-api" / "source" / "python", python):
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        import klayout.db as db

        # The kit's library reports through pya, which the klayout wheel calls klayout.db
        sys.modules.setdefault("pya", db)

        # On import the kit writes and deletes fixed file names in the temporary
        # folder, so two layout builds at once (the fault builds) race on them.
        # Each process therefore imports it with a temporary folder of its own.
        private = tempfile.mkdtemp(prefix="kit-pcells-")
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)
        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise RouteError("the kit's PCell library SG13_dev did not register")
    return _library


def shapes(name, parameters):
    """Polygons of one PCell variant in um, as gdstk polygons at the origin."""
    import klayout.db as db

    library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RouteError(f"the kit has no PCell {name}")
    cell.flatten(True)
    polygons = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            polygon = shape.dpolygon
            if polygon is None:
                continue
            points = [(point.x, point.y) for point in polygon.each_point_hull()]
            polygons.append(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    return polygons
