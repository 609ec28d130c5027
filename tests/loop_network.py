import math

import numpy as np

# LINEAR LOOP
# a transconductor from the core's VREF to VOFF, the bias line behind the injection, the aux gate's
# load and the VOFF drive; a negative gm turns the loop positive
GM = 1.0e-6
G_OUT = 1.0e-10
C_HOLD = 1.0e-12
R_BIAS = 100.0e3
C_BIAS = 0.2e-12
C_COUPLE = 2.0e-15
C_GATE = 0.6e-12
R_DRIVE = 50.0e3
FREQUENCIES = [10 ** (k / 20) for k in range(0, 161)]


def solve(frequency, inject, drive, gm=GM, drive_resistor=R_DRIVE):
    """VOFF and the core's VREF for unit excitations, by nodal analysis of the bias line and VOFF."""
    s = 2j * math.pi * frequency
    g_drive = 0.0 if drive_resistor is None else 1.0 / drive_resistor
    g_bias = 1.0 / R_BIAS + s * C_BIAS
    g_couple = s * C_COUPLE
    g_gate = s * C_GATE
    # unknowns: bias line, VOFF; the core's VREF is the bias line plus INJECT
    matrix = np.array([
        [g_bias + g_gate + g_couple, -g_couple],
        [-gm - g_couple, gm + G_OUT + s * C_HOLD + g_couple + g_drive],
    ], dtype=complex)
    source = np.array([-(g_couple + g_gate) * inject, (gm + g_couple) * inject + g_drive * drive], dtype=complex)
    bias, voff = np.linalg.solve(matrix, source)
    return complex(voff), complex(bias + inject)


def responses(gm=GM):
    inject = [solve(f, 1.0, 0.0, gm) for f in FREQUENCIES]
    drive = [solve(f, 0.0, 1.0, gm) for f in FREQUENCIES]
    return inject, drive


def undriven(gm=GM):
    ratios = []
    for f in FREQUENCIES:
        voff, vref = solve(f, 1.0, 0.0, gm, drive_resistor=None)
        ratios.append(voff / vref)
    return ratios


def write_table(path, names, pairs):
    with open(path, "w") as handle:
        handle.write(" frequency" + "".join(f" {name} {name}" for name in names) + "\n")
        for f, values in zip(FREQUENCIES, pairs):
            handle.write(f" {f:.12e}" + "".join(f" {v.real:.12e} {v.imag:.12e}" for v in values) + "\n")
