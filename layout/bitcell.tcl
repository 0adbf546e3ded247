# 8T bitcell, origin at the top edge of the n-strip and the wbl contact

proc bitcell {x y} {
    at $x $y

    # n-strip: wbl | M5 | q | M2 | VSS | M4 | qb | M6 | wblb
    rect ndiff -0.15 -0.30 0.66 0.00
    rect ndiff 0.46 -0.50 2.12 0.00
    rect ndiff 1.92 -0.30 2.73 0.00

    # p-strip: q | M1 | VDD | M3 | qb, 0.15 um channels
    rect nwell -0.71 0.61 3.59 1.90
    rect pdiff 0.36 0.92 2.22 1.07
    rect pdiff 0.36 0.92 0.66 1.22
    rect pdiff 1.14 0.92 1.44 1.22
    rect pdiff 1.92 0.92 2.22 1.22

    # read strip: VSS | M8 (1/0.6) | read | M7 (0.3/2.5) | rbl
    rect ndiff -0.60 -2.61 0.57 -1.61
    rect ndiff 0.57 -1.91 3.48 -1.61

    # gates
    rect poly 0.19 -0.86 0.32 0.18
    rect poly 2.26 -0.86 2.39 0.18
    rect poly 0.835 -0.68 0.965 1.25
    rect poly 1.615 -0.68 1.745 1.25
    rect poly 0.64 -2.09 3.14 -1.24
    rect poly -0.26 -2.79 0.34 -1.43

    # wordlines run through the row in poly
    rect poly -0.71 -1.06 3.59 -0.86
    rect poly -0.71 -3.09 3.59 -2.79

    # gate contacts: qb, q, and q onto M7
    rect poly 0.75 0.07 1.05 0.37
    rect poly 1.53 0.51 1.83 0.81
    cut pc 0.90 0.22
    cut pc 1.68 0.66
    cut pc 0.80 -1.39

    # diffusion contacts
    cut ndc 0.00 -0.15
    cut ndc 0.51 -0.15
    cut ndc 1.29 -0.25
    cut ndc 2.07 -0.15
    cut ndc 2.58 -0.15
    cut pdc 0.51 1.07
    cut pdc 1.29 1.07
    cut pdc 2.07 1.07
    cut ndc -0.45 -2.11
    cut ndc 3.33 -1.76

    # q: both storage contacts, M7 gate, gate of M4/M3
    rect m1 0.43 -1.47 0.59 1.20
    rect m1 0.43 -1.47 0.93 -1.31
    rect m1 0.43 0.53 1.76 0.79

    # qb: both storage contacts, gate of M2/M1
    rect m1 1.99 -0.28 2.15 1.20
    rect m1 0.82 0.09 2.15 0.35

    # rails
    rect m1 -0.71 1.38 3.59 1.64
    rect m1 -0.71 -3.09 3.59 -2.79
    rect m1 1.16 0.99 1.42 1.15
    rect m1 1.21 0.99 1.37 1.64
    rect m1 1.21 -3.09 1.37 -0.12
    rect m1 -0.53 -3.09 -0.37 -1.98

    # bitline landings
    rect m1 -0.105 -0.45 0.105 -0.005
    rect m1 2.475 -0.45 2.685 -0.005
    rect m1 3.225 -2.06 3.435 -1.615
    via v1 0.00 -0.15
    via v1 2.58 -0.15
    via v1 3.33 -1.76

    # bitlines
    rect m2 -0.10 -3.18 0.10 1.74
    rect m2 2.48 -3.18 2.68 1.74
    rect m2 3.23 -3.18 3.43 1.74
}
