// ----------------------------------------------------------------------------
// template.hpp    the VUDRA row template and device builders
// ----------------------------------------------------------------------------
#pragma once

#include "geom/geom.hpp"

#include <functional>
#include <string>
#include <vector>

namespace vudra {

using geom::Cell;
using geom::Coord;
using geom::Rect;

// ----------------------------------------------------------------------------
// Row template, in nm
// ----------------------------------------------------------------------------

namespace row {
constexpr Coord site_width    = 480;
constexpr Coord height        = 3330;
constexpr Coord rail_width    = 480;
constexpr Coord li_rail_width = 170;
constexpr Coord mcon_pitch    = 480;
constexpr Coord nwell_bottom  = 1530;
constexpr Coord nwell_top     = 3520;
constexpr Coord nwell_side    = 190;
constexpr Coord implant_edge  = 190;
constexpr Coord hvtp_top      = 3520;
constexpr Coord npc_bottom    = 1260;
constexpr Coord npc_top       = 1630;
constexpr Coord track_x0      = 240;
constexpr Coord track_x_pitch = 480;
constexpr Coord track_y0      = 185;
constexpr Coord track_y_pitch = 370;

inline Coord track_x(int k) { return track_x0 + track_x_pitch * k; }
inline Coord track_y(int j) { return track_y0 + track_y_pitch * j; }
}  // namespace row

struct Context {
    geom::RuleTable rules;
    geom::DeviceTable devices;
};

enum class Implants { logic, tap };

// ----------------------------------------------------------------------------
// Builders
// ----------------------------------------------------------------------------

Cell make_cell(const std::string& name, int sites, const std::string& generator);
void draw_frame(Cell& cell, const Context& context, Implants implants, bool has_pfets);
void draw_npc_band(Cell& cell, const Context& context);

// A contact column on diffusion or tap between y0 and y1, with li1 over it.
Rect contact_column(Cell& cell, const Context& context, Coord x_centre, Coord y0, Coord y1,
                    Coord end_enclosure, const std::string& net);

// A poly pad with one licon, centred on the point given.
Rect poly_contact(Cell& cell, const Context& context, Coord x_centre, Coord y_centre);

struct Terminal {
    bool contacted = true;
    std::string net;
};

// A row of series gates on one diffusion strip, from left to right.
struct Stack {
    std::string model;
    Coord width = 0;
    Coord length = 0;
    Coord diff_bottom = 0;
    Coord first_contact_x = 0;
    std::vector<Terminal> terminals;
};

struct StackShapes {
    std::vector<Rect> gates;
    std::vector<Rect> contacts;
    Rect diffusion;
};

StackShapes draw_stack(Cell& cell, const Context& context, const Stack& stack);

void strap_to_rail(Cell& cell, const Rect& li, bool to_top, const std::string& net);
void signal_pin(Cell& cell, const std::string& name, const std::string& direction, const Rect& li);

// ----------------------------------------------------------------------------
// Generator entry
// ----------------------------------------------------------------------------

int generate(int argc, char** argv, const std::function<Cell(const Context&)>& build);

}  // namespace vudra
