// ----------------------------------------------------------------------------
// vudra_tapvpwrvgnd_1.cpp    layout generator of the well tap
// ----------------------------------------------------------------------------
#include "template/template.hpp"

using namespace vudra;

static Cell build(const Context& context)
{
    Cell cell = make_cell("vudra_tapvpwrvgnd_1", 1, "cells/vudra_tapvpwrvgnd_1/vudra_tapvpwrvgnd_1.cpp");
    cell.lef_class = "CORE WELLTAP";
    draw_frame(cell, context, Implants::tap, false);

    const Coord tap_width = context.rules("licon.1");
    const Coord implant = context.rules("nsd.5a");
    const Coord end = context.rules("licon.7");
    const Coord spacing = context.rules("nsd.2");
    const Coord x = row::track_x(0);

    // ptap in the psdm window above the VGND edge strip
    Rect ptap{x - tap_width / 2, row::implant_edge + implant, x + tap_width / 2,
              row::nwell_bottom - spacing - implant};
    cell.add("tap", ptap);
    Rect ground = contact_column(cell, context, x, ptap.y0, ptap.y1, end, "VGND");
    strap_to_rail(cell, ground, false, "VGND");

    // ntap in the nsdm window below the VPWR edge strip
    Rect ntap{x - tap_width / 2, row::nwell_bottom + spacing + implant, x + tap_width / 2,
              row::height - row::implant_edge - implant};
    cell.add("tap", ntap);
    Rect power = contact_column(cell, context, x, ntap.y0, ntap.y1, end, "VPWR");
    strap_to_rail(cell, power, true, "VPWR");
    return cell;
}

int main(int argc, char** argv)
{
    return generate(argc, argv, build);
}
