// ----------------------------------------------------------------------------
// mag_writer.cpp    Magic .mag writer for the sky130A technology
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <fstream>
#include <sstream>

namespace geom {

namespace {

// Magic units of sky130A at magscale 1 2
constexpr Coord mag_unit_nm = 5;

struct MagicLayer {
    std::string type;
    Region region;
};

// Magic stores devices and contacts as their own types, so the kit's
// drawing layers are sorted into those types as Magic's GDS reader does.
std::vector<MagicLayer> magic_layers(const Cell& cell)
{
    auto of = [&](const char* name) { return Region::of(cell, name); };
    Region diff = of("diff"), tap = of("tap"), poly = of("poly"), licon = of("licon");
    Region nsdm = of("nsdm"), psdm = of("psdm"), hvtp = of("hvtp");
    Region li = of("li1"), mcon = of("mcon"), met1 = of("met1"), nwell = of("nwell");
    Region pwell = of("pwell");

    Region implanted = nsdm | psdm;
    if (!((diff | tap) - implanted).empty())
        throw Error("diffusion or tap of " + cell.name() + " lies outside nsdm and psdm");
    if (!(licon - diff - tap - poly).empty())
        throw Error("a licon of " + cell.name() + " lands on neither diffusion, tap nor poly");

    Region ndiff_all = diff & nsdm;
    Region pdiff_all = (diff & psdm) - nsdm;
    Region gate = diff & poly;
    Region pgate = gate & pdiff_all;

    return {
        {"nwell", nwell},
        {"pwell", pwell},
        {"scnmos", gate & ndiff_all},
        {"scpmoshvt", pgate & hvtp},
        {"scpmos", pgate - hvtp},
        {"ndiff", ndiff_all - poly - licon},
        {"pdiff", pdiff_all - poly - licon},
        {"ndiffc", ndiff_all & licon},
        {"pdiffc", pdiff_all & licon},
        {"psubdiff", (tap & psdm) - licon},
        {"nsubdiff", (tap & nsdm) - licon},
        {"psubdiffcont", tap & psdm & licon},
        {"nsubdiffcont", tap & nsdm & licon},
        {"poly", poly - diff - licon},
        {"polycont", (poly & licon) - diff},
        {"locali", li - licon - mcon},
        {"viali", mcon},
        {"metal1", met1 - mcon},
    };
}

std::string units(Coord value)
{
    if (value % mag_unit_nm != 0)
        throw Error("coordinate " + format_um(value) + " um is off the Magic grid");
    return std::to_string(value / mag_unit_nm);
}

std::string box(const Rect& rect)
{
    return units(rect.x0) + " " + units(rect.y0) + " " + units(rect.x1) + " " + units(rect.y1);
}

}  // namespace

void write_mag(const Cell& cell, const std::string& path)
{
    check_grid(cell);

    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";

    for (const MagicLayer& entry : magic_layers(cell)) {
        std::vector<Rect> rects = entry.region.rects();
        if (rects.empty())
            continue;
        out << "<< " << entry.type << " >>\n";
        for (const Rect& rect : rects)
            out << "rect " << box(rect) << "\n";
    }

    out << "<< labels >>\n";
    int port = 0;
    for (const Pin& pin : sorted_pins(cell)) {
        ++port;
        bool found = false;
        for (const Label& label : cell.labels()) {
            if (label.text != pin.name)
                continue;
            found = true;
            std::string klass = pin.use == "SIGNAL" ? "signal" : pin.use == "GROUND" ? "ground" : "power";
            std::string direction = pin.direction == "INPUT" ? "input" : pin.direction == "OUTPUT" ? "output" : "bidirectional";
            out << "flabel " << layer(label.layer).magic << " s " << box(label.box)
                << " 0 FreeSans 200 0 0 0 " << label.text << "\n"
                << "port " << port << " nsew " << klass << " " << direction
                << (pin.abutment ? " abutment" : "") << "\n";
        }
        if (!found)
            throw Error("pin " + pin.name + " of " + cell.name() + " has no label");
    }

    out << "<< properties >>\n"
        << "string FIXED_BBOX " << box(cell.boundary()) << "\n"
        << "string LEFclass " << cell.lef_class << "\n"
        << "string LEFsite " << cell.site << "\n"
        << "<< end >>\n";

    std::ofstream file(path);
    if (!file)
        throw Error("cannot write " + path);
    file << out.str();
    if (!file)
        throw Error("writing " + path + " failed");
}

}  // namespace geom
