// ----------------------------------------------------------------------------
// vudra_geom_write.cpp    writes a listed cell as GDS, .mag or LEF
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>

using namespace geom;

static Cell read_listing(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    std::unique_ptr<Cell> cell;
    std::string line;
    int count = 0;
    while (std::getline(file, line)) {
        ++count;
        std::string where = path + " line " + std::to_string(count);
        std::istringstream words(line);
        std::vector<std::string> word;
        for (std::string item; words >> item;)
            word.push_back(item);
        if (word.empty() || word[0][0] == '#')
            continue;
        auto rect = [&](std::size_t first) {
            if (word.size() < first + 4)
                throw Error(where + ": a rectangle needs four coordinates");
            return Rect{um(parse_number(word[first], where)), um(parse_number(word[first + 1], where)),
                        um(parse_number(word[first + 2], where)), um(parse_number(word[first + 3], where))};
        };
        if (word[0] == "cell" && word.size() == 4) {
            cell = std::make_unique<Cell>(word[1], Rect{0, 0, um(parse_number(word[2], where)), um(parse_number(word[3], where))});
            cell->generator = "tools/vudra_geom_write.cpp from " + path;
            continue;
        }
        if (!cell)
            throw Error(where + ": the listing must begin with a cell line");
        try {
            if (word[0] == "rect" && (word.size() == 6 || word.size() == 7))
                cell->add(word[1], rect(2), word.size() == 7 ? word[6] : "");
            else if (word[0] == "label" && word.size() == 7)
                cell->label(word[1], word[2], rect(3));
            else if (word[0] == "pin" && (word.size() == 4 || word.size() == 5))
                cell->pin(Pin{word[1], word[2], word[3], word.size() == 5 && word[4] == "abutment"});
            else
                throw Error("cannot read '" + line + "'");
        } catch (const Error& error) {
            std::string text = error.what();
            throw Error(text.rfind(where, 0) == 0 ? text : where + ": " + text);
        }
    }
    if (!cell)
        throw Error(path + " holds no cell");
    return *cell;
}

int main(int argc, char** argv)
{
    try {
        if (argc < 4 || argc % 2 != 0)
            throw Error("usage: vudra_geom_write LISTING (--gds|--mag|--lef) PATH ...");
        Cell cell = read_listing(argv[1]);
        for (int i = 2; i < argc; i += 2) {
            std::string option = argv[i];
            if (option == "--gds")
                write_gds(cell, argv[i + 1]);
            else if (option == "--mag")
                write_mag(cell, argv[i + 1]);
            else if (option == "--lef")
                write_lef(cell, argv[i + 1]);
            else
                throw Error("unknown option " + option);
        }
    } catch (const std::exception& error) {
        std::cerr << "vudra_geom_write: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
