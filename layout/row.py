"""Row frame shared by every cell."""

from layout import template
from layout.drawing import CUT, Drawing, snap


def new_cell(name, sites, well_bottom=None):
    """A drawing with rails, taps, well, pSD band, outline and LEF properties.

    well_bottom raises the N-well and the pSD band together across the whole
    cell, for a cell whose NMOS are taller than the kit's."""
    width = snap(sites * template.SITE_WIDTH)
    nwell_bottom = well_bottom if well_bottom is not None else template.NWELL_Y[0]
    psd_bottom = well_bottom if well_bottom is not None else template.PSD_Y[0]
    if nwell_bottom < template.NWELL_Y[0]:
        raise ValueError(f"{name}: the well cannot start below the kit's {template.NWELL_Y[0]}")
    height = template.ROW_HEIGHT
    drawing = Drawing(name, width, height)

    # Supply rails
    drawing.paint("metal1", 0, template.VSS_RAIL_Y[0], width, template.VSS_RAIL_Y[1])
    drawing.paint("metal1", 0, template.VDD_RAIL_Y[0], width, template.VDD_RAIL_Y[1])

    # N-well over the PMOS half, past both cell edges
    drawing.paint("nwell", -template.NWELL_X_OVERHANG, nwell_bottom,
                  width + template.NWELL_X_OVERHANG, template.NWELL_Y[1])

    # Substrate and well taps under the rails
    drawing.paint("psd", 0, *_span(template.SUBSTRATE_TAP_ACTIV_Y, width))
    drawing.paint("nsd", 0, *_span(template.WELL_TAP_ACTIV_Y, width))
    for x in tap_cut_positions(width):
        drawing.cut("psc", x, _centre(template.SUBSTRATE_TAP_ACTIV_Y) - CUT / 2)
        drawing.cut("nsc", x, _centre(template.WELL_TAP_ACTIV_Y) - CUT / 2)

    # Pins of the rails
    drawing.port("VDD", 0, template.VDD_RAIL_Y[0], width, template.VDD_RAIL_Y[1], "inout", "power")
    drawing.port("VSS", 0, template.VSS_RAIL_Y[0], width, template.VSS_RAIL_Y[1], "inout", "ground")

    # Outline, pSD band across the cell edge and LEF class
    drawing.property("FIXED_BBOX", f"0 0 {width:g} {height:g}")
    drawing.property("MASKHINTS_PSD", f"{-template.PSD_X_OVERHANG:g} {psd_bottom:g} "
                                      f"{width + template.PSD_X_OVERHANG:g} {template.PSD_Y[1]:g}")
    drawing.property("LEFclass", "CORE")
    drawing.property("LEFsite", template.SITE_NAME)
    drawing.property("LEFsymmetry", "X Y")
    return drawing


def tap_cut_positions(width):
    """Cut x positions of the taps, one a site as in the kit."""
    pitch = template.TAP_CONTACT_PITCH
    first = snap((pitch - CUT) / 2)
    count = int(round(width / pitch))
    return [snap(first + index * pitch) for index in range(count)]


def _span(y_range, width):
    return y_range[0], width, y_range[1]


def _centre(y_range):
    return (y_range[0] + y_range[1]) / 2
