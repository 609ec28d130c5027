#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# the drive carries at most 20 pA through 50 kOhm at the balance
RESIDUAL = 1e-6
# VY and VOFF meet through the closed hold gate
VY_VOFF_LIMIT_UV = 10.0
PRINTED = re.compile(r"^(?:\w+\.)?(\w+) = (\S+)$")
SEARCH = "loop_search.txt"
INJECT = "loop_inject.txt"
DRIVE = "loop_drive.txt"
CLOSED = "loop.txt"


def read_responses(path, count):
    """Frequencies and COUNT complex vectors from an ngspice wrdata table with a single scale."""
    with open(path) as handle:
        header = handle.readline().split()
        names = header[1::2]
        if (len(header) != 1 + 2 * count or header[0] != "frequency"
                or any(header[1 + 2 * k] != header[2 + 2 * k] for k in range(count))):
            raise measure.MeasureError(f"{path}: expected frequency and {count} complex vectors, found {header}")
        frequencies, vectors = [], [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise measure.MeasureError(f"{path}:{number}: expected {len(header)} numbers")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
            frequencies.append(numbers[0])
            for k, vector in enumerate(vectors):
                vector.append(complex(numbers[1 + 2 * k], numbers[2 + 2 * k]))
    if not frequencies:
        raise measure.MeasureError(f"{path}: no points")
    return frequencies, vectors


def read_search(path):
    """The search's points in order and the values printed after it, from the deck's print lines."""
    points, values, level = [], {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = PRINTED.match(line.strip())
            if not match:
                raise measure.MeasureError(f"{path}:{number}: expected 'name = number'")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
            if name == "search_vd":
                if level is not None:
                    raise measure.MeasureError(f"{path}:{number}: a drive level without its difference")
                level = value
            elif name == "search_f":
                if level is None:
                    raise measure.MeasureError(f"{path}:{number}: a difference without its drive level")
                points.append((level, value))
                level = None
            else:
                values[name] = value
    missing = {"search_steps", "loop_balance_uv", "loop_vy_voff_uv"} - set(values)
    if level is not None or missing:
        raise measure.MeasureError(f"{path}: the search record is incomplete ({', '.join(sorted(missing)) or 'last point'})")
    return points, values


def write_closed(path, frequencies, closed):
    with open(path, "w") as handle:
        handle.write(" frequency h h\n")
        for frequency, h in zip(frequencies, closed):
            handle.write(f" {frequency:.12e} {h.real:.12e} {h.imag:.12e}\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")

    # BALANCE
    points, values = read_search(os.path.join(folder, SEARCH))
    level = measure.balance_point(points, RESIDUAL)
    if abs(values["loop_balance_uv"] * 1e-6 - points[-1][1]) > 1e-9:
        raise measure.MeasureError("the balance printed after the search is not the search's last point")
    if abs(values["loop_vy_voff_uv"]) > VY_VOFF_LIMIT_UV:
        raise measure.MeasureError(f"VY is {values['loop_vy_voff_uv']:.4g} uV from VOFF at the balance")

    # LOOP WITHOUT THE DRIVE
    frequencies, inject = read_responses(os.path.join(folder, INJECT), 2)
    drive_frequencies, drive = read_responses(os.path.join(folder, DRIVE), 2)
    if drive_frequencies != frequencies:
        raise measure.MeasureError("the two responses are not on the same frequencies")
    closed = measure.undriven_response(list(zip(*inject)), list(zip(*drive)))
    # the datasheet's loop plot reads the closed loop without the drive
    write_closed(os.path.join(folder, CLOSED), frequencies, closed)
    ugf, margin = measure.phase_margin(frequencies, closed)
    dc_gain = measure.loop_from_closed(closed[0]).real

    print(f"balance_v = {level:.9f}")
    print(f"search_points = {len(points)}")
    print(f"loop_gain_dc = {dc_gain:.6g}")
    print(f"ugf_hz = {ugf:.6g}")
    print(f"pm_deg = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
