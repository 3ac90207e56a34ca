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
const std::string site_name = "vudra_unit";

constexpr Coord site_width    = 480;
constexpr Coord height        = 3330;
constexpr int   tracks        = 9;
constexpr Coord rail_width    = 480;
constexpr Coord li_rail_width = 170;
constexpr Coord nwell_bottom  = 1530;
constexpr Coord nwell_top     = 3520;
constexpr Coord nwell_side    = 190;
constexpr Coord implant_edge  = 190;
constexpr Coord hvtp_top      = nwell_top;
constexpr Coord npc_bottom    = 1260;
constexpr Coord npc_top       = 1630;
constexpr Coord track_x0      = site_width / 2;
constexpr Coord track_x_pitch = site_width;
constexpr Coord track_y_pitch = height / tracks;
constexpr Coord track_y0      = track_y_pitch / 2;
constexpr Coord mcon_pitch    = track_x_pitch;

constexpr int tap_distance_sites = 56;

constexpr Coord track_x(int k) { return track_x0 + track_x_pitch * k; }
constexpr Coord track_y(int j) { return track_y0 + track_y_pitch * j; }

static_assert(track_y_pitch * tracks == height, "the met1 tracks must divide the row");
}  // namespace row

struct Context {
    geom::RuleTable rules;
    geom::DeviceTable devices;
};

// ----------------------------------------------------------------------------
// Diffusion and contact rows of the logic cells, in nm
// ----------------------------------------------------------------------------

// n contacts sit low and p contacts high, which leaves tracks 3 and 4 with
// their mcons (y = 1.21 to 1.75 um) to the gate contacts and the pins. The p
// diffusion starts 0.235 um above the gate licons (licon.9 with psd.5a).
namespace device_rows {
constexpr Coord ndiff_bottom      = 750;
constexpr Coord pdiff_bottom      = 1765;
constexpr Coord narrow_top        = 2315;
constexpr Coord nlicon_bottom     = 790;
constexpr Coord plicon_bottom     = 2105;
constexpr Coord gate_licon        = 1360;
constexpr Coord channel_y         = 385;
constexpr int   zone_bottom_track = 3;
constexpr int   zone_top_track    = 4;

inline Coord zone_bottom(const Context& context)
{
    return row::track_y(zone_bottom_track) - context.rules("ct.1") / 2;
}

inline Coord zone_top(const Context& context)
{
    return row::track_y(zone_top_track) + context.rules("ct.1") / 2;
}
}  // namespace device_rows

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
