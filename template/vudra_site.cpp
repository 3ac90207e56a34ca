// ----------------------------------------------------------------------------
// vudra_site.cpp    writes the vudra_unit site for LEF and the flow
// ----------------------------------------------------------------------------
#include "template/template.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <utility>
#include <vector>

namespace {

const std::string generator = "template/vudra_site.cpp";

// Row values in um, sourced by the OpenROAD flow
void write_site_tcl(const std::string& path)
{
    using namespace vudra;
    const std::vector<std::pair<std::string, std::string>> values = {
        {"site_name",      row::site_name},
        {"site_width",     geom::format_um(row::site_width)},
        {"row_height",     geom::format_um(row::height)},
        {"rail_width",     geom::format_um(row::rail_width)},
        {"track_x_offset", geom::format_um(row::track_x0)},
        {"track_x_pitch",  geom::format_um(row::track_x_pitch)},
        {"track_y_offset", geom::format_um(row::track_y0)},
        {"track_y_pitch",  geom::format_um(row::track_y_pitch)},
        {"tap_distance",   geom::format_um(row::tap_distance_sites * row::site_width)},
    };

    std::ofstream out(path);
    if (!out)
        throw geom::Error("cannot write " + path);
    out << "# Written by " << generator << "; do not edit.\n";
    for (const auto& [name, value] : values)
        out << "set " << name << std::string(16 - name.size(), ' ') << value << "\n";
    if (!out)
        throw geom::Error("writing " + path + " failed");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string out = argc == 3 && std::string(argv[1]) == "--out" ? argv[2] : "build";
    try {
        std::filesystem::create_directories(out + "/lef");
        geom::write_site_lef(vudra::row::site_name, vudra::row::site_width, vudra::row::height, generator,
                             out + "/lef/vudra_site.lef");
        write_site_tcl(out + "/vudra_site.tcl");
    } catch (const std::exception& error) {
        std::cerr << argv[0] << ": error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
