// ----------------------------------------------------------------------------
// lef_writer.cpp    LEF abstracts of cells and of the site
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <fstream>
#include <set>
#include <sstream>

namespace geom {

namespace {

const std::vector<std::string> pin_layers = {"li1", "met1", "nwell", "pwell"};
const std::vector<std::string> obstruction_layers = {"li1", "met1"};

std::string lef_rect(const Rect& rect)
{
    return "RECT " + format_um(rect.x0) + " " + format_um(rect.y0) + " " + format_um(rect.x1) + " " +
           format_um(rect.y1) + " ;";
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    if (!file)
        throw Error("cannot write " + path);
    file << text;
    if (!file)
        throw Error("writing " + path + " failed");
}

}  // namespace

void write_lef(const Cell& cell, const std::string& path)
{
    check_grid(cell);
    const Rect& box = cell.boundary();
    if (box.x0 != 0 || box.y0 != 0)
        throw Error("cell " + cell.name() + " must have its origin at the lower left corner");

    std::ostringstream out;
    out << "# Written by " << cell.generator << "; do not edit.\n"
        << "VERSION 5.7 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n\n"
        << "MACRO " << cell.name() << "\n"
        << "  CLASS " << cell.lef_class << " ;\n"
        << "  FOREIGN " << cell.name() << " ;\n"
        << "  ORIGIN 0.000 0.000 ;\n"
        << "  SIZE " << format_um(box.width()) << " BY " << format_um(box.height()) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << cell.site << " ;\n";

    for (const Pin& pin : sorted_pins(cell)) {
        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << pin.direction << " ;\n"
            << "    USE " << pin.use << " ;\n";
        if (pin.abutment)
            out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        bool any = false;
        for (const std::string& layer_name : pin_layers) {
            Region region = Region::of(cell, layer_name, pin.name);
            for (const Label& label : cell.labels())
                if (label.text == pin.name && label.layer == layer_name && layer_name == "pwell")
                    region.insert(label.box);
            std::vector<Rect> rects = region.rects();
            if (rects.empty())
                continue;
            any = true;
            out << "      LAYER " << layer_name << " ;\n";
            for (const Rect& rect : rects)
                out << "        " << lef_rect(rect) << "\n";
        }
        if (!any)
            throw Error("pin " + pin.name + " of " + cell.name() + " has no shapes");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }

    // every shape of a net that is no pin is an obstruction
    std::set<std::string> pin_nets;
    for (const Pin& pin : cell.pins())
        pin_nets.insert(pin.name);
    std::ostringstream obstruction;
    for (const std::string& layer_name : obstruction_layers) {
        Region region;
        for (const Shape& shape : cell.shapes())
            if (shape.layer == layer_name && !pin_nets.count(shape.net))
                region.insert(shape.polygon);
        std::vector<Rect> rects = region.rects();
        if (rects.empty())
            continue;
        obstruction << "    LAYER " << layer_name << " ;\n";
        for (const Rect& rect : rects)
            obstruction << "      " << lef_rect(rect) << "\n";
    }

    // Every mcon is an obstruction, so that a router's own mcon on a pin keeps
    // ct.2 from the cell's mcons, which the pin shapes do not show.
    Region cuts = Region::of(cell, "mcon");
    std::vector<Rect> cut_rects = cuts.rects();
    if (!cut_rects.empty()) {
        obstruction << "    LAYER mcon ;\n";
        for (const Rect& rect : cut_rects)
            obstruction << "      " << lef_rect(rect) << "\n";
    }
    if (!obstruction.str().empty())
        out << "  OBS\n" << obstruction.str() << "  END\n";

    out << "END " << cell.name() << "\n\nEND LIBRARY\n";
    write_file(path, out.str());
}

void write_site_lef(const std::string& site, Coord width, Coord height,
                    const std::string& generator, const std::string& path)
{
    std::ostringstream out;
    out << "# Written by " << generator << "; do not edit.\n"
        << "VERSION 5.7 ;\n\n"
        << "SITE " << site << "\n"
        << "  CLASS CORE ;\n"
        << "  SYMMETRY Y ;\n"
        << "  SIZE " << format_um(width) << " BY " << format_um(height) << " ;\n"
        << "END " << site << "\n\nEND LIBRARY\n";
    write_file(path, out.str());
}

}  // namespace geom
