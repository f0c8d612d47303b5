# ============================================================================
# extblock.py    adds EXTBlock over Magic's poly resistors
# ============================================================================
"""Copy a Magic GDS and cover each poly resistor body with EXTBlock.

Magic writes rppd without its EXTBlock (111/0) layer, and without it the
resistor is no device to LVS. The body is the SalBlock (28/0) drawn in a cell
that holds the resistor marker (128/0). Run with the Python that holds the
klayout module:
    $PYTHON_EXE layout/extblock.py build/layout/ota_drawn.gds build/layout/ota.gds
"""
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    raise SystemExit("extblock.py: this Python has no klayout module; run it with $PYTHON_EXE") from None

RESISTOR_MARK = (128, 0)
SALICIDE_BLOCK = (28, 0)
EXTENSION_BLOCK = (111, 0)


def cover_resistors(layout):
    """Add EXTBlock to every resistor cell; returns how many cells got it."""
    mark = layout.find_layer(*RESISTOR_MARK)
    block = layout.find_layer(*SALICIDE_BLOCK)
    covered = 0
    if mark is None:
        return covered
    extension = layout.layer(*EXTENSION_BLOCK)
    for cell in layout.each_cell():
        if cell.shapes(mark).is_empty():
            continue
        if block is None or cell.shapes(block).is_empty():
            raise ValueError(f"resistor cell {cell.name} has no SalBlock to cover")
        cell.shapes(extension).insert(db.Region(cell.shapes(block)))
        covered += 1
    return covered


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: extblock.py DRAWN.gds OUT.gds")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"extblock.py: no layout at {source}")
    if source.resolve() == target.resolve():
        raise SystemExit("extblock.py: the output would overwrite the drawn layout")
    layout = db.Layout()
    layout.read(str(source))
    try:
        covered = cover_resistors(layout)
    except ValueError as error:
        raise SystemExit(f"extblock.py: {error}") from None
    if covered == 0:
        raise SystemExit(f"extblock.py: {source} holds no poly resistor")
    layout.write(str(target))


if __name__ == "__main__":
    main(sys.argv)
