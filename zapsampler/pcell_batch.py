# ============================================================================
# pcell_batch.py                  Kit PCells to GDS leaves, inside KLayout
# ============================================================================

# Run as: klayout -zz -r pcell_batch.py -rd jobs=FILE
# KLayout defines 'jobs' in this module's globals from -rd.

import json
import sys

import pya


def main(jobs_file):
    jobs = json.loads(open(jobs_file).read())
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("pcell_batch: the kit's PCell library SG13_dev is not loaded; check KLAYOUT_PATH")
    names = set(library.layout().pcell_names())
    for job in jobs:
        if job["pcell"] not in names:
            sys.exit(f"pcell_batch: SG13_dev has no PCell {job['pcell']}")
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        device = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
        if device is None or device.bbox().empty():
            sys.exit(f"pcell_batch: PCell {job['pcell']} drew nothing for {job['params']}")
        leaf = layout.create_cell(job["key"])
        leaf.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        leaf.flatten(True)
        for index in list(layout.each_cell()):
            if index.cell_index() != leaf.cell_index() and index.parent_cells() == 0:
                index.delete()
        options = pya.SaveLayoutOptions()
        options.select_cell(leaf.cell_index())
        layout.write(job["path"], options)
        print(f"pcell_batch: wrote {job['key']}")


main(jobs)  # noqa: F821
