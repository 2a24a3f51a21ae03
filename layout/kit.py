# ---------------------------------------------------------------------------
# kit.py    kit npn cells and EXTBlock for the drawn cells
# ---------------------------------------------------------------------------
# klayout -b -r layout/kit.py -rd step=npn -rd out=build/layout/soar_l2_npn.gds
# klayout -b -r layout/kit.py -rd step=extblock -rd gds=build/layout/soar_l2.gds

import os
import sys

import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# GDS layers
GATPOLY   = (5, 0)
EXTBLOCK  = (111, 0)
POLYRES   = (128, 0)

EXTBLOCK_MARGIN = 0.18   # um around the resistor poly, as Magic's own rule has it


# ===========================================================================
# npn13G2 cells
# ===========================================================================

def write_npn(out):
    sys.path.append(os.path.join(PDK, "libs.tech/klayout/python"))
    sys.path.append(os.path.join(PDK, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # registers SG13_dev

    kit = pya.Layout()
    kit.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))

    layout = pya.Layout()
    layout.dbu = kit.dbu

    # Nx=1 as the kit library has it
    single = layout.create_cell("npn13G2")
    single.copy_tree(kit.cell("npn13G2"))

    # Nx=2 from the PCell, flattened under its own name
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
    double = layout.create_cell("npn13G2_nx2")
    double.copy_tree(pcell)
    double.flatten(True)
    layout.delete_cell(pcell.cell_index())

    layout.write(out)


# ===========================================================================
# EXTBlock over every rppd
# ===========================================================================

def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(EXTBLOCK_MARGIN / layout.dbu))

    # Magic writes the rppd body as PolyRes and its heads as GatPoly
    for cell in layout.each_cell():
        body = pya.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = pya.Region(cell.shapes(poly)).interacting(body)
        block = (body + heads).merged().sized(margin)
        cell.shapes(extblock).insert(block)

    layout.write(path)


step = globals().get("step", "")
if step == "npn":
    write_npn(out)
elif step == "extblock":
    add_extblock(gds)
else:
    raise SystemExit("step must be npn or extblock")
