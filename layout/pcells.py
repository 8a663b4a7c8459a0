# Kit PCells as static cells
#
# Run by `klayout -zz -r layout/pcells.py -rd cells=JSON -rd out=FILE` with
# KLAYOUT_PATH set to the kit's klayout folder, so that SG13_dev is registered.

import json

import pya

# Make each variant one at a time
layout = pya.Layout()
for name, (device, params) in json.loads(cells).items():  # noqa: F821
    proxy = layout.create_cell(device, "SG13_dev", params)
    if proxy is None:
        raise RuntimeError(f"SG13_dev has no PCell {device}")
    static = layout.convert_cell_to_static(proxy.cell_index())
    layout.rename_cell(static, name)
    layout.delete_cell(proxy.cell_index())
    print(f"pcells: {name} = {device} {params}")

# Write without context, since the proxies are gone
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821
print(f"pcells: wrote {out}")  # noqa: F821
