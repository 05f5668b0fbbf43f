def port_labels(layout, metals=("met1", "met2")):
    """Texts on the label purpose of metals that sit on a pin, in the top cell only."""
    import klayout.db as db

    from smidgen import layers

    top = layout.top_cell()
    found = set()
    for metal in metals:
        pins = db.Region(top.shapes(layout.layer(*layers.pin_layer(metal))))
        for shape in top.shapes(layout.layer(*layers.label_layer(metal))).each():
            spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
            if shape.is_text() and not pins.interacting(spot).is_empty():
                found.add(shape.text.string)
    return found
