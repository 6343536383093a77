"""Raw files for the tests"""

import numpy as np


def header(names, points, title="lasdemod test", plotname="Transient Analysis", flags="real"):
    kinds = {"t": "time", "v": "voltage", "i": "current", "f": "frequency"}
    lines = [f"Title: {title}", "Date: Mon Dec 21 00:00:00  2026", f"Plotname: {plotname}",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name[0].lower(), 'voltage')}"
              for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def write(path, columns, binary=True, plotname="Transient Analysis"):
    """Write {name: values} as an ngspice raw file, the scale first."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name]) for name in names])
    complex_data = np.iscomplexobj(table)
    flags = "complex" if complex_data else "real"
    text = header(names, len(table), plotname=plotname, flags=flags)

    if binary:
        if complex_data:
            pairs = np.empty((len(table), 2 * len(names)))
            pairs[:, 0::2] = table.real
            pairs[:, 1::2] = table.imag
            table = pairs
        data = (text + "Binary:\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = []
        for index, row in enumerate(table):
            cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                     for value in row]
            rows.append(f" {index}\t" + "\n\t".join(cells) + "\n")
        data = (text + "Values:\n" + "\n".join(rows) + "\n").encode()
    path.write_bytes(data)
    return path
