import sys

import klayout.db as db

# SG13G2 Layout Rules, 5.17, and the kit's layer map
WIDTH = 0.20
MINIMUM_SPACE = 0.21
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)

SPACINGS = [0.21, 0.5, 1.0, 2.0, 4.0]
SHIELD_SPACINGS = [0.21, 0.5, 1.0]
LENGTHS = [100, 200]


def case_name(kind, spacing):
    return f"{kind}_{spacing:.2f}".replace(".", "p")


def wires(kind, spacing):
    """(net, lower edge) of each wire, in um, with the victim centred on y = 0."""
    victim = -WIDTH / 2
    if kind == "space":
        return [("VICTIM", victim), ("AGG", victim + WIDTH + spacing), ("AGG", victim - WIDTH - spacing)]
    shield = WIDTH + spacing
    aggressor = shield + WIDTH + MINIMUM_SPACE
    return [("VICTIM", victim),
            ("VSS", victim + shield), ("VSS", victim - shield),
            ("AGG", victim + aggressor), ("AGG", victim - aggressor)]


def draw(layout, name, placed, length):
    cell = layout.create_cell(name)
    metal = layout.layer(*METAL4)
    text = layout.layer(*METAL4_TEXT)
    for net, bottom in placed:
        cell.shapes(metal).insert(db.DBox(0, bottom, length, bottom + WIDTH))
        cell.shapes(text).insert(db.DText(net, length / 2, bottom + WIDTH / 2))


def main():
    folder = sys.argv[1]
    cases = [("space", spacing) for spacing in SPACINGS] + [("shield", spacing) for spacing in SHIELD_SPACINGS]
    for length in LENGTHS:
        layout = db.Layout()
        layout.dbu = 0.001
        for kind, spacing in cases:
            draw(layout, case_name(kind, spacing), wires(kind, spacing), length)
        layout.write(f"{folder}/coupling_{length}.gds")
    for kind, spacing in cases:
        print(case_name(kind, spacing))


if __name__ == "__main__":
    main()
