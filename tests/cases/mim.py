import klayout.db as db

# SKY130 layers of a MIM unit, as the generator writes them
LAYERS = {"met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}


def unit(path, name="cap", contacts=True, second_cap=False, riser=True, top_pieces=1):
    """A 4 x 4 um MIM on a met3 plate with a via3 column on the right that rises to met4, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, *corners):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*corners))

    box("met3", 0, 0, 6000, 4400)
    box("capm", 200, 200, 4200, 4200)
    if second_cap:
        box("capm", 200, 5000, 4200, 6000)
    if top_pieces == 1:
        box("met4", 400, 400, 4000, 4000)
    else:
        box("met4", 400, 400, 2000, 4000)
        box("met4", 2400, 400, 4000, 4000)
    if contacts:
        for x in range(600, 3800, 400):
            for y in range(600, 3800, 400):
                box("via3", x, y, x + 200, y + 200)
    if riser:
        box("met4", 5400, 100, 5900, 4300)
        for y in range(300, 4100, 400):
            box("via3", 5550, y, 5750, y + 200)
    layout.write(str(path))
    return path
