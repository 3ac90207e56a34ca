// ----------------------------------------------------------------------------
// vudra_site.cpp    writes the LEF of the vudra_unit site
// ----------------------------------------------------------------------------
#include "template/template.hpp"

#include <filesystem>
#include <iostream>

int main(int argc, char** argv)
{
    std::string out = argc == 3 && std::string(argv[1]) == "--out" ? argv[2] : "build";
    try {
        std::filesystem::create_directories(out + "/lef");
        geom::write_site_lef("vudra_unit", vudra::row::site_width, vudra::row::height,
                             "template/vudra_site.cpp", out + "/lef/vudra_site.lef");
    } catch (const std::exception& error) {
        std::cerr << argv[0] << ": error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
