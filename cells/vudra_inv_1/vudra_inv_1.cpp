// ----------------------------------------------------------------------------
// vudra_inv_1.cpp    layout generator of the inverter
// ----------------------------------------------------------------------------
#include "template/template.hpp"

using namespace vudra;

static Cell build(const Context& context)
{
    Cell cell = make_cell("vudra_inv_1", 3, "cells/vudra_inv_1/vudra_inv_1.cpp");
    draw_frame(cell, context, Implants::logic, true);
    draw_npc_band(cell, context);

    const Coord licon = context.rules("licon.1");
    const Coord poly_width = context.rules("poly.1a");
    const Coord li_width = context.rules("li.1");
    const Coord length = geom::um(0.15);

    // input contact in the middle of the npc band
    const Coord contact_y = (row::npc_bottom + row::npc_top) / 2;
    const Coord contact_top = contact_y + licon / 2;
    const Coord contact_bottom = contact_y - licon / 2;
    Rect pad = poly_contact(cell, context, row::track_x(0), contact_y);

    // devices as close to the contact as licon.14 and the well rules allow
    const Coord pdiff_bottom = std::max(row::nwell_bottom + context.rules("difftap.8"),
                                        contact_top + context.rules("licon.14"));
    const Coord ndiff_top = std::min(row::nwell_bottom - context.rules("difftap.9"),
                                     contact_bottom - context.rules("licon.14"));

    Stack pull_up{"sky130_fd_pr__pfet_01v8_hvt", geom::um(1.10), length, pdiff_bottom,
                  row::track_x(1) - licon / 2, {{true, "Y"}, {true, "VPWR"}}};
    Stack pull_down{"sky130_fd_pr__nfet_01v8", geom::um(0.55), length, ndiff_top - geom::um(0.55),
                    row::track_x(1) - licon / 2, {{true, "Y"}, {true, "VGND"}}};
    StackShapes up = draw_stack(cell, context, pull_up);
    StackShapes down = draw_stack(cell, context, pull_down);

    // one gate from the pull-down to the pull-up, fed from the pad
    Rect gate{up.gates[0].x0, down.gates[0].y0, up.gates[0].x1, up.gates[0].y1};
    cell.add("poly", gate);
    cell.add("poly", Rect{pad.x1 - poly_width, contact_y - poly_width / 2, gate.x0, contact_y + poly_width / 2});

    strap_to_rail(cell, up.contacts[1], true, "VPWR");
    strap_to_rail(cell, down.contacts[1], false, "VGND");

    // pins
    const Coord a_x = row::track_x(0);
    signal_pin(cell, "A", "INPUT",
               Rect{a_x - li_width / 2, row::track_y(2) - geom::um(0.125), a_x + li_width / 2,
                    row::track_y(5) + geom::um(0.115)});
    signal_pin(cell, "Y", "OUTPUT",
               Rect{up.contacts[0].x0, down.contacts[0].y0, up.contacts[0].x1, up.contacts[0].y1});
    return cell;
}

int main(int argc, char** argv)
{
    return generate(argc, argv, build);
}
