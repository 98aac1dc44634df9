from layout.draw.devices import tech

PIN_WIDTH = tech.PIN_MIN_WIDTH


def finish(canvas, sites, pins):
    """Add the row template to a drawn slice: rails, taps, wells, implants, boundary, pins.

    pins: (port, track, y_low, y_high) for each signal pin on Metal2.
    """
    width = sites * tech.SITE
    height = tech.PITCH
    half_rail = tech.RAIL_WIDTH / 2

    # RAILS
    for y, port in ((0.0, "VSS"), (height, "VDD")):
        for layer in ("Metal1", "Metal1.pin"):
            canvas.rect(layer, 0, y - half_rail, width, y + half_rail)
        canvas.label("Metal1.text", port, width / 2, y)

    # TAPS
    for y in (0.0, height):
        canvas.rect("Activ", 0, y - tech.TAP_ACTIV_HALF, width, y + tech.TAP_ACTIV_HALF)
        for k in range(sites):
            canvas.contact(k * tech.SITE + tech.SITE / 2, y)

    # WELL AND IMPLANTS
    canvas.rect("NWell", -tech.NWELL_OVERHANG, tech.NWELL_LOW,
                width + tech.NWELL_OVERHANG, tech.NWELL_HIGH)
    canvas.rect("pSD", -tech.PSD_OVERHANG, tech.PSD_PMOS_LOW,
                width + tech.PSD_OVERHANG, tech.PSD_PMOS_HIGH)
    canvas.rect("pSD", -tech.PSD_OVERHANG, tech.PSD_TAP_LOW,
                width + tech.PSD_OVERHANG, tech.PSD_TAP_HIGH)

    # BOUNDARY
    canvas.rect("prBoundary", 0, 0, width, height)

    # SIGNAL PINS
    for port, track, low, high in pins:
        if low < tech.M2_LOW - 1e-9 or high > tech.M2_HIGH + 1e-9:
            raise ValueError(f"pin {port} reaches into the Metal2 keep-out")
        x = tech.pin_x(track, sites)
        for layer in ("Metal2", "Metal2.pin"):
            canvas.rect(layer, x - PIN_WIDTH / 2, low, x + PIN_WIDTH / 2, high)
        canvas.label("Metal2.text", port, x, (low + high) / 2)
    return canvas
