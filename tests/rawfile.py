"""Write ngspice-style raw files for the tests."""

import numpy as np


def write_raw(path, names, columns, binary=True, plotname="Transient Analysis"):
    data = np.column_stack(columns).astype(float)
    points, count = data.shape
    kinds = ["time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
             for name in names]
    header = [
        "Title: test waveform",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        header.append("Binary:")
        blob = ("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes()
        path.write_bytes(blob)
    else:
        header.append("Values:")
        lines = []
        for point in range(points):
            lines.append(f" {point}\t{data[point, 0]:.15e}")
            lines += [f"\t{value:.15e}" for value in data[point, 1:]]
        path.write_text("\n".join(header + lines) + "\n")
    return path
