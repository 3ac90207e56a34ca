// ----------------------------------------------------------------------------
// gate.hpp    hysteretic dual-rail gate builder
// ----------------------------------------------------------------------------
#pragma once

#include "template/template.hpp"

#include <map>
#include <string>
#include <vector>

namespace vudra {

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

struct Transistor {
    std::string name;
    std::string model;
    Coord width = 0;
    Coord length = 0;
    std::string drain;
    std::string gate;
    std::string source;
    std::string body;

    bool pfet() const;
};

struct Netlist {
    std::string cell;
    std::vector<std::string> ports;
    std::vector<Transistor> devices;
};

void write_netlist(const Netlist& netlist, const std::string& path);

// One output rail: the inverting node, the output and the input rails of its
// spacer-sensing pull-up, listed from VPWR to the node.
struct OutputRail {
    std::string output;
    std::string node;
    std::vector<std::string> pull_up;
};

// One nfet of the cell's own pull-down network.
struct Branch {
    std::string name;
    std::string gate;
    std::string drain;
    std::string source;
    std::string model = "sky130_fd_pr__nfet_01v8";
    Coord width = 420;
    Coord length = 150;
};

struct GateSpec {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<OutputRail> rails;
    std::vector<Branch> pull_down;
    std::string foot = "KS";

    // width of the spacer-sensing pull-up pfets, in nm
    Coord pull_up_width = 550;

    // input rails that open the hold-valid keeper's foot; every input when empty
    std::vector<std::string> foot_rails;
};

Netlist gate_netlist(const GateSpec& spec, const Context& context);

// Inner net names that the builder gives
std::string stack_net(const OutputRail& rail, int index);
std::string output_net(const OutputRail& rail);

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

// Positions count half steps of 0.24 um: boundary b lies at 2b and track k
// at 2k + 1, so contacts sit on site edges and gates on routing tracks.
enum class Row { n, p };

struct Item {
    enum Kind { contact, open, gate };
    Kind kind = contact;
    int at = 0;
    std::string net;
    Coord shift = 0;
    bool strap = false;
};

struct Strip {
    Row row = Row::n;
    std::vector<Item> items;

    Strip& contact(int boundary, const std::string& net, Coord shift = 0);
    Strip& strap(int boundary, const std::string& net);
    Strip& open(int boundary, const std::string& net);
    Strip& gate(int track, const std::string& signal);
};

struct Pad {
    enum Kind { middle, top, bar };
    Kind kind = middle;
    int at = 0;
    int from = 0;
    int to = 0;
};

struct Plan {
    int sites = 0;
    std::vector<Strip> strips;
    std::vector<Pad> pads;
    std::map<std::string, std::pair<int, int>> pins;
    std::map<std::string, std::vector<int>> levels;
    std::map<std::string, int> reach;

    Strip& strip(Row row);
    Plan& middle(int track);
    Plan& top(int track);
    Plan& long_gate(int track, int pad_at);
    Plan& bar(int from_track, int to_track);
    Plan& pin(const std::string& net, int at);
    Plan& pin(const std::string& net, int at, int to);

    // met1 tracks (1 to 7) and the li1 channel under the n row (0) that a
    // net may run along; a net not named may use them all
    Plan& route(const std::string& net, const std::vector<int>& allowed);

    // A pin with no wire of its own gets a met1 landing on its first routing
    // level; this stretches the landing to position at, where the block's
    // router can put a via1 beside free tracks.
    Plan& stretch(const std::string& net, int at);
};

Cell draw_gate(const GateSpec& spec, const Plan& plan, const Context& context);

// Generator entry: writes the layout views and build/netlist/CELL.spice.
int generate_gate(int argc, char** argv, const GateSpec& spec, const Plan& plan);

}  // namespace vudra
