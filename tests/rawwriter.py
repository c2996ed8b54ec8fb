"""Writes small ngspice raw files for the tests."""

import numpy as np


def write_raw(path, vectors, binary=True, plotname="Transient Analysis", complex_data=False):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    points, count = table.shape
    flags = "complex" if complex_data else "real"
    lines = ["Title: test", "Date: now", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header = "\n".join(lines) + "\n"
    if binary:
        if complex_data:
            data = np.empty((points, 2 * count))
            data[:, 0::2] = table.real
            data[:, 1::2] = table.imag
        else:
            data = table.astype("<f8")
        path.write_bytes(header.encode() + b"Binary:\n" + data.astype("<f8").tobytes())
    else:
        body = []
        for point in range(points):
            cells = []
            for value in table[point]:
                cells.append(f"{value.real:.16e},{value.imag:.16e}" if complex_data else f"{value:.16e}")
            body.append(f"{point}\t" + "\n\t".join(cells))
        path.write_text(header + "Values:\n" + "\n".join(body) + "\n")
