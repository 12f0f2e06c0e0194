import numpy as np


def write_raw(path, vectors, binary=True, cut=0):
    """Write vectors (first one named 'time') as an ngspice raw file; drop cut bytes."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            payload = data.tobytes()
            handle.write(payload[:len(payload) - cut])
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(data):
                handle.write((f" {index}\t" + "\n\t".join(f"{x:.12e}" for x in row) + "\n").encode())
