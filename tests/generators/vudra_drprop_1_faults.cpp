// ----------------------------------------------------------------------------
// vudra_drprop_1_faults.cpp    vudra_drprop_1 with a faulty floorplan
// ----------------------------------------------------------------------------
#include "../../cells/vudra_drprop_1/vudra_drprop_1.hpp"

#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

using namespace vudra;
using vudra_drprop_1::plan;
using vudra_drprop_1::spec;

namespace {

const char* const program = "vudra_drprop_1_faults";
const char* const faults  = "none, unplaced, swapped, duplicated, crowded";

// ----------------------------------------------------------------------------
// Floorplan edits
// ----------------------------------------------------------------------------

bool is_gate(const Item& item, int track, const std::string& signal)
{
    return item.kind == Item::gate && item.at == 2 * track + 1 && item.net == signal;
}

Strip& strip_with(Plan& layout, Row row, int track, const std::string& signal)
{
    for (Strip& strip : layout.strips)
        if (strip.row == row && std::any_of(strip.items.begin(), strip.items.end(),
                                            [&](const Item& item) { return is_gate(item, track, signal); }))
            return strip;
    throw geom::Error("the floorplan of vudra_drprop_1 has no " + std::string(row == Row::n ? "n" : "p") +
                      " gate " + signal + " at track " + std::to_string(track));
}

Item& gate_at(Plan& layout, Row row, int track, const std::string& signal)
{
    auto& items = strip_with(layout, row, track, signal).items;
    return *std::find_if(items.begin(), items.end(), [&](const Item& item) { return is_gate(item, track, signal); });
}

void introduce(const std::string& fault, Plan& layout)
{
    if (fault == "none")
        return;

    // foot nfet MKF_B_F left out
    if (fault == "unplaced") {
        auto& items = strip_with(layout, Row::n, 3, "B_F").items;
        items.erase(std::find_if(items.begin(), items.end(), [](const Item& item) { return is_gate(item, 3, "B_F"); }));
        return;
    }

    // two pull-up gates of NP_T in the wrong order
    if (fault == "swapped") {
        gate_at(layout, Row::p, 8, "A_F").net = "A_T";
        gate_at(layout, Row::p, 9, "A_T").net = "A_F";
        return;
    }

    // a second A_T foot in place of the B_F foot
    if (fault == "duplicated") {
        gate_at(layout, Row::n, 3, "B_F").net = "A_T";
        return;
    }

    // P_F held to track 3, which P_T runs along too
    if (fault == "crowded") {
        layout.route("P_F", {3});
        return;
    }
    throw geom::Error("unknown fault '" + fault + "', expected one of " + faults);
}

}  // namespace

int main(int argc, char** argv)
{
    // --fault is taken here and every other option goes to the generator
    std::string fault;
    std::vector<char*> rest{argv[0]};
    Plan layout = plan();
    try {
        for (int i = 1; i < argc; ++i) {
            if (std::string(argv[i]) != "--fault") {
                rest.push_back(argv[i]);
                continue;
            }
            if (i + 1 >= argc)
                throw geom::Error("option --fault needs a value");
            fault = argv[++i];
        }
        if (fault.empty())
            throw geom::Error("option --fault is required, one of " + std::string(faults));
        introduce(fault, layout);
    } catch (const std::exception& error) {
        std::cerr << program << ": error: " << error.what() << "\n";
        return 1;
    }
    return generate_gate(static_cast<int>(rest.size()), rest.data(), spec(), layout);
}
