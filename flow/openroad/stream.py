import os
from pathlib import Path

import pya

root = Path(root)  # noqa: F821 (set by klayout -rd)
block = block  # noqa: F821
out = root / "build" / block
kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

# def over the abstracts
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = str(kit / "libs.tech/klayout/tech/sg13g2.map")
config.read_lef_with_def = False
config.lef_files = [str(kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"), str(root / "lef/fc_site.lef"),
                    *(str(path) for path in sorted((root / "lef").glob("fc_*.lef")) if path.name != "fc_site.lef")]
layout = pya.Layout()
layout.read(str(out / f"{block}.def"), options)
top = layout.cell(block)

# cell layouts in place of the abstracts
masters = [layout.cell(index) for index in top.each_child_cell()]
for cell in masters:
    if not cell.name.startswith("VIA_"):
        cell.clear()
        layout.read(str(root / "build/gds" / f"{cell.name}.gds"))

# top cell alone
result = pya.Layout()
result.dbu = layout.dbu
result.create_cell(block).copy_tree(top)
empty = [cell.name for cell in result.each_cell() if cell.is_empty()]
extra = [cell.name for cell in result.top_cells() if cell.name != block]
# klayout -b exits 0 on sys.exit, so a failure raises instead
if empty or extra:
    raise RuntimeError(f"empty cells {empty}, stray top cells {extra}")
result.write(str(out / f"{block}.gds"))
