# ==============================================================================
# records.py  made-up ngspice raw files for the tests
# ==============================================================================
import numpy as np


def write_raw(path, vectors):
    """Binary raw file of one transient plot, vectors in the given order."""
    names = list(vectors)
    lines = ["Title: made-up record", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
