// ----------------------------------------------------------------------------
// template.cpp    row frame, transistors, contacts and pins
// ----------------------------------------------------------------------------
#include "template/template.hpp"

#include <algorithm>
#include <cstring>
#include <filesystem>
#include <iostream>

#ifndef VUDRA_SOURCE_DIR
#error "VUDRA_SOURCE_DIR must name the repository"
#endif

namespace vudra {

using geom::Error;

Cell make_cell(const std::string& name, int sites, const std::string& generator)
{
    Cell cell(name, Rect{0, 0, sites * row::site_width, row::height});
    cell.site = row::site_name;
    cell.generator = generator;
    return cell;
}

// ----------------------------------------------------------------------------
// Frame
// ----------------------------------------------------------------------------

void draw_frame(Cell& cell, const Context& context, Implants implants, bool has_pfets)
{
    const Coord width = cell.boundary().width();
    const Coord mcon = context.rules("ct.1");

    for (bool top : {false, true}) {
        Coord y = top ? row::height : 0;
        std::string net = top ? "VPWR" : "VGND";
        Rect met1{0, y - row::rail_width / 2, width, y + row::rail_width / 2};
        cell.add("met1", met1, net);
        cell.add("li1", Rect{0, y - row::li_rail_width / 2, width, y + row::li_rail_width / 2}, net);
        for (Coord x = row::track_x0; x < width; x += row::mcon_pitch)
            cell.add("mcon", Rect{x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2}, net);
        cell.label(net, "met1", met1);
        cell.pin(geom::Pin{net, "INOUT", top ? "POWER" : "GROUND", true});
    }

    Rect nwell{-row::nwell_side, row::nwell_bottom, width + row::nwell_side, row::nwell_top};
    bool has_well_pins = implants == Implants::logic;
    cell.add("nwell", nwell, has_well_pins ? "VPB" : "");

    // The tap cell keeps the row's implant at both row edges, so that every
    // same-implant corner across a cell side stays nsd.2 away.
    const Coord edge = row::implant_edge;
    if (implants == Implants::logic) {
        cell.add("nsdm", Rect{0, -edge, width, row::nwell_bottom});
        cell.add("psdm", Rect{0, row::nwell_bottom, width, row::nwell_top});
    } else {
        const Coord spacing = context.rules("nsd.2");
        cell.add("nsdm", Rect{0, -edge, width, edge});
        cell.add("psdm", Rect{0, edge, width, row::nwell_bottom - spacing});
        cell.add("nsdm", Rect{0, row::nwell_bottom + spacing, width, row::height - edge});
        cell.add("psdm", Rect{0, row::height - edge, width, row::nwell_top});
    }

    if (has_pfets)
        cell.add("hvtp", Rect{0, row::nwell_bottom, width, row::hvtp_top});

    cell.add("areaid.sc", cell.boundary());
    cell.add("prBoundary", cell.boundary());

    if (has_well_pins) {
        Coord x = row::track_x(0);
        cell.label("VPB", "nwell", Rect{x - mcon / 2, row::height - mcon / 2, x + mcon / 2, row::height + mcon / 2});
        cell.label("VNB", "pwell", Rect{x - mcon / 2, -mcon / 2, x + mcon / 2, mcon / 2});
        cell.pin(geom::Pin{"VPB", "INOUT", "POWER", false});
        cell.pin(geom::Pin{"VNB", "INOUT", "GROUND", false});
    }
}

void draw_npc_band(Cell& cell, const Context& context)
{
    (void)context;
    cell.add("npc", Rect{0, row::npc_bottom, cell.boundary().width(), row::npc_top});
}

// ----------------------------------------------------------------------------
// Contacts
// ----------------------------------------------------------------------------

Rect contact_column(Cell& cell, const Context& context, Coord x_centre, Coord y0, Coord y1,
                    Coord end_enclosure, const std::string& net)
{
    const Coord size = context.rules("licon.1");
    const Coord spacing = context.rules("licon.2");
    const Coord li_end = context.rules("li.5");

    Coord span = y1 - y0 - 2 * end_enclosure;
    int count = static_cast<int>((span + spacing) / (size + spacing));
    if (count < 1)
        throw Error("no licon fits between " + geom::format_um(y0) + " and " + geom::format_um(y1) + " um in " +
                    cell.name());

    Coord used = count * size + (count - 1) * spacing;
    Coord first = y0 + (y1 - y0 - used) / 2 / geom::grid_nm * geom::grid_nm;
    Coord x0 = x_centre - size / 2;
    for (int i = 0; i < count; ++i) {
        Coord y = first + i * (size + spacing);
        cell.add("licon", Rect{x0, y, x0 + size, y + size});
    }

    Rect li{x0, first - li_end, x0 + size, first + used + li_end};
    cell.add("li1", li, net);
    return li;
}

Rect poly_contact(Cell& cell, const Context& context, Coord x_centre, Coord y_centre)
{
    const Coord size = context.rules("licon.1");
    const Coord side = context.rules("licon.8");
    const Coord end = context.rules("licon.8a");
    const Coord npc = context.rules("licon.15");

    Rect cut{x_centre - size / 2, y_centre - size / 2, x_centre + size / 2, y_centre + size / 2};
    if (cut.y0 - npc < row::npc_bottom || cut.y1 + npc > row::npc_top)
        throw Error("poly contact of " + cell.name() + " lies outside the npc band");
    cell.add("licon", cut);

    Rect pad{cut.x0 - side, cut.y0 - end, cut.x1 + side, cut.y1 + end};
    cell.add("poly", pad);
    return pad;
}

// ----------------------------------------------------------------------------
// Transistor stacks
// ----------------------------------------------------------------------------

StackShapes draw_stack(Cell& cell, const Context& context, const Stack& stack)
{
    if (stack.terminals.size() < 2)
        throw Error("a stack in " + cell.name() + " needs at least two terminals");
    context.devices.find(stack.model, stack.width, stack.length);

    const Coord size = context.rules("licon.1");
    const Coord enclosure = context.rules("licon.5a");
    const Coord end_enclosure = context.rules("licon.5c");
    const Coord to_gate = context.rules("licon.11");
    const Coord gate_spacing = context.rules("poly.2");
    const Coord extension = context.rules("poly.7");
    const Coord endcap = context.rules("poly.8");

    const Coord y0 = stack.diff_bottom;
    const Coord y1 = y0 + stack.width;
    StackShapes shapes;

    Coord x = stack.first_contact_x;
    Coord diff_x0 = 0;
    for (std::size_t i = 0; i < stack.terminals.size(); ++i) {
        const Terminal& terminal = stack.terminals[i];
        bool first = i == 0;
        bool last = i + 1 == stack.terminals.size();

        if (terminal.contacted) {
            if (first)
                diff_x0 = x - enclosure;
            Rect li = contact_column(cell, context, x + size / 2, y0, y1, end_enclosure, terminal.net);
            shapes.contacts.push_back(li);
            x += size + (last ? enclosure : to_gate);
        } else {
            if (first) {
                diff_x0 = x;
                x += extension;
            } else if (last) {
                x += extension;
            } else {
                x += gate_spacing;
            }
        }
        if (last)
            break;

        Rect gate{x, y0 - endcap, x + stack.length, y1 + endcap};
        cell.add("poly", gate);
        shapes.gates.push_back(gate);
        x += stack.length;
        if (stack.terminals[i + 1].contacted)
            x += to_gate;
    }

    // diffusion past the outer gates never shorter than poly.7
    Coord diff_x1 = x;
    diff_x0 = std::min(diff_x0, shapes.gates.front().x0 - extension);
    diff_x1 = std::max(diff_x1, shapes.gates.back().x1 + extension);
    shapes.diffusion = Rect{diff_x0, y0, diff_x1, y1};
    cell.add("diff", shapes.diffusion);
    return shapes;
}

// ----------------------------------------------------------------------------
// Straps and pins
// ----------------------------------------------------------------------------

void strap_to_rail(Cell& cell, const Rect& li, bool to_top, const std::string& net)
{
    Coord rail = to_top ? row::height + row::li_rail_width / 2 : -row::li_rail_width / 2;
    Rect strap = to_top ? Rect{li.x0, li.y0, li.x1, rail} : Rect{li.x0, rail, li.x1, li.y1};
    cell.add("li1", strap, net);
}

void signal_pin(Cell& cell, const std::string& name, const std::string& direction, const Rect& li)
{
    cell.add("li1", li, name);
    cell.label(name, "li1", li);
    cell.pin(geom::Pin{name, direction, "SIGNAL", false});
}

// ----------------------------------------------------------------------------
// Generator entry
// ----------------------------------------------------------------------------

int generate(int argc, char** argv, const std::function<Cell(const Context&)>& build)
{
    std::string source = VUDRA_SOURCE_DIR;
    std::string rules = source + "/template/sky130.rules";
    std::string devices = source + "/template/sky130.devices";
    std::string out = "build";

    try {
        for (int i = 1; i < argc; ++i) {
            std::string option = argv[i];
            if (i + 1 >= argc)
                throw Error("option " + option + " needs a value");
            std::string value = argv[++i];
            if (option == "--rules")
                rules = value;
            else if (option == "--devices")
                devices = value;
            else if (option == "--out")
                out = value;
            else
                throw Error("unknown option " + option);
        }

        Context context{geom::RuleTable::read(rules), geom::DeviceTable::read(devices)};
        Cell cell = build(context);

        for (const char* folder : {"gds", "mag", "lef"})
            std::filesystem::create_directories(out + "/" + folder);
        geom::write_gds(cell, out + "/gds/" + cell.name() + ".gds");
        geom::write_mag(cell, out + "/mag/" + cell.name() + ".mag");
        geom::write_lef(cell, out + "/lef/" + cell.name() + ".lef");
    } catch (const std::exception& error) {
        std::cerr << std::filesystem::path(argv[0]).filename().string() << ": error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace vudra
