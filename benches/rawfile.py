"""Reader of ngspice raw files."""

import numpy as np


def read_raw(path):
    """Real plots of a binary or ASCII raw file as {lower-case name: array}."""
    with open(path, "rb") as f:
        blob = f.read()
    names = []
    nvars = npoints = None
    pos = 0
    binary = None
    while True:
        end = blob.index(b"\n", pos)
        line = blob[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise ValueError(f"{path}: complex data is not read here")
        elif key == "variables":
            for _ in range(nvars):
                end = blob.index(b"\n", pos)
                parts = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key == "binary":
            binary = True
            break
        elif key == "values":
            binary = False
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise ValueError(f"{path}: header not understood")
    if binary:
        arr = np.frombuffer(blob, dtype="<f8", count=nvars * npoints, offset=pos)
        arr = arr.reshape(npoints, nvars)
    else:
        vals = blob[pos:].decode("latin-1").split()
        # each point: index, then nvars values
        nums = []
        i = 0
        while i < len(vals):
            i += 1  # point index
            nums.append([float(v) for v in vals[i:i + nvars]])
            i += nvars
        arr = np.array(nums)
    if arr.shape[0] != npoints:
        raise ValueError(f"{path}: {arr.shape[0]} points read, {npoints} announced")
    return {name: arr[:, k].copy() for k, name in enumerate(names)}
