#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def read_response(path):
    """Frequencies and complex H from an ngspice wrdata table of one complex vector."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 3 or header[0] != "frequency" or header[1] != header[2]:
            raise measure.MeasureError(f"{path}: expected 'frequency h h', found {header}")
        frequencies, response = [], []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 3:
                raise measure.MeasureError(f"{path}:{number}: expected three numbers")
            try:
                frequency, real, imaginary = (float(field) for field in fields)
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
            frequencies.append(frequency)
            response.append(complex(real, imaginary))
    return frequencies, response


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "loop.txt")
    frequencies, response = read_response(path)
    ugf, margin = measure.phase_margin(frequencies, response)
    print(f"ugf_hz = {ugf:.6g}")
    print(f"pm_deg = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
