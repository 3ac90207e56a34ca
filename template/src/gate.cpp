// ----------------------------------------------------------------------------
// gate.cpp    netlist, floorplan and routing of the dual-rail gate
// ----------------------------------------------------------------------------
#include "template/gate.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <cstdlib>
#include <functional>
#include <limits>
#include <queue>
#include <set>
#include <sstream>

namespace vudra {

using geom::Error;

namespace {

const std::string nfet_model = "sky130_fd_pr__nfet_01v8";
const std::string pfet_model = "sky130_fd_pr__pfet_01v8_hvt";

// ----------------------------------------------------------------------------
// Sizes of the template's own devices, in nm
// ----------------------------------------------------------------------------

constexpr Coord short_length   = 150;
constexpr Coord long_length    = 1000;
constexpr Coord keeper_p_width = 420;
constexpr Coord keeper_n_width = 420;
constexpr Coord foot_width     = 420;
constexpr Coord output_p_width = 1100;
constexpr Coord output_n_width = 420;

// ----------------------------------------------------------------------------
// Vertical floorplan, in nm
// ----------------------------------------------------------------------------

using device_rows::channel_y;
using device_rows::gate_licon;
using device_rows::ndiff_bottom;
using device_rows::nlicon_bottom;
using device_rows::narrow_top;
using device_rows::pdiff_bottom;
using device_rows::plicon_bottom;

// A top pad sits 0.235 um above the narrow p diffusion (licon.9 with psd.5a).
constexpr Coord top_licon  = 2550;
constexpr Coord half_step  = row::site_width / 2;
constexpr int   levels     = row::tracks - 2;
constexpr int   rounds     = 200;

Coord x_of(int at) { return half_step * at; }
// Level 0 is an li1 channel under the n diffusion; levels 1 to 7 are the
// met1 tracks.
Coord level_y(int level) { return level == 0 ? channel_y : row::track_y(level); }

std::string track_name(int at) { return "track " + std::to_string((at - 1) / 2); }
std::string position_name(int at)
{
    return at % 2 ? track_name(at) : "boundary " + std::to_string(at / 2);
}

// ----------------------------------------------------------------------------
// Rectangles and spacing
// ----------------------------------------------------------------------------

Coord gap(Coord a0, Coord a1, Coord b0, Coord b1) { return std::max(b0 - a1, a0 - b1); }

bool touch(const Rect& a, const Rect& b)
{
    return gap(a.x0, a.x1, b.x0, b.x1) <= 0 && gap(a.y0, a.y1, b.y0, b.y1) <= 0;
}

// Shapes of one net may touch; otherwise every pair keeps the spacing on at
// least one axis, which is stricter than the decks' corner rule.
bool clash(const Rect& a, const Rect& b, Coord spacing, bool same_net)
{
    if (touch(a, b))
        return !same_net;
    return gap(a.x0, a.x1, b.x0, b.x1) < spacing && gap(a.y0, a.y1, b.y0, b.y1) < spacing;
}

// li1 that is drawn before routing: contacts, pads, straps and rails
struct Shapes {
    struct Entry {
        Rect rect;
        std::string net;
    };
    std::vector<Entry> li;
};

}  // namespace

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

bool Transistor::pfet() const { return model.find("pfet") != std::string::npos; }

std::string stack_net(const OutputRail& rail, int index) { return rail.node + "_U" + std::to_string(index); }
std::string output_net(const OutputRail& rail) { return rail.node + "_O"; }

Netlist gate_netlist(const GateSpec& spec, const Context& context)
{
    Netlist netlist;
    netlist.cell = spec.cell;
    if (spec.rails.empty())
        throw Error(spec.cell + ": a gate needs at least one output rail");
    if (spec.inputs.empty())
        throw Error(spec.cell + ": a gate needs input rails");

    std::set<std::string> inputs(spec.inputs.begin(), spec.inputs.end());
    auto add = [&](const std::string& name, const std::string& model, Coord width, Coord length,
                   const std::string& drain, const std::string& gate, const std::string& source) {
        try {
            context.devices.find(model, width, length);
        } catch (const Error& error) {
            throw Error(spec.cell + " device " + name + ": " + error.what());
        }
        Transistor device{name, model, width, length, drain, gate, source, ""};
        device.body = device.pfet() ? "VPB" : "VNB";
        netlist.devices.push_back(device);
    };

    for (const OutputRail& rail : spec.rails) {
        if (rail.pull_up.empty())
            throw Error(spec.cell + ": rail " + rail.output + " has no spacer-sensing pull-up");

        // spacer-sensing pull-up
        std::string previous = "VPWR";
        for (std::size_t i = 0; i < rail.pull_up.size(); ++i) {
            const std::string& signal = rail.pull_up[i];
            if (!inputs.count(signal))
                throw Error(spec.cell + ": pull-up of " + rail.node + " is gated by " + signal + ", which is no input");
            bool last = i + 1 == rail.pull_up.size();
            std::string next = last ? rail.node : stack_net(rail, static_cast<int>(i) + 1);
            add("MPU_" + rail.node + "_" + std::to_string(i + 1), pfet_model, spec.pull_up_width, short_length, next,
                signal, previous);
            previous = next;
        }

        // keepers
        add("MKV_" + rail.node, nfet_model, keeper_n_width, long_length, rail.node, rail.output, spec.foot);
        add("MKS_" + rail.node, pfet_model, keeper_p_width, long_length, rail.node, rail.output, "VPWR");

        // output with a stacked pull-up
        add("MPO1_" + rail.node, pfet_model, output_p_width, short_length, output_net(rail), rail.node, "VPWR");
        add("MPO2_" + rail.node, pfet_model, output_p_width, short_length, rail.output, rail.node,
            output_net(rail));
        add("MNO_" + rail.node, nfet_model, output_n_width, short_length, rail.output, rail.node, "VGND");
    }

    // keeper foot, one nfet per input rail
    const auto& foot_rails = spec.foot_rails.empty() ? spec.inputs : spec.foot_rails;
    for (const std::string& input : foot_rails) {
        if (!inputs.count(input))
            throw Error(spec.cell + ": keeper foot rail " + input + " is no input");
        add("MKF_" + input, nfet_model, foot_width, short_length, spec.foot, input, "VGND");
    }

    // the cell's pull-down network
    for (const Branch& branch : spec.pull_down) {
        if (!inputs.count(branch.gate))
            throw Error(spec.cell + ": pull-down " + branch.name + " is gated by " + branch.gate + ", which is no input");
        add(branch.name, branch.model, branch.width, branch.length, branch.drain, branch.gate, branch.source);
    }

    // ports: inputs, supplies, outputs
    std::vector<std::string> ins(spec.inputs.begin(), spec.inputs.end());
    std::sort(ins.begin(), ins.end());
    std::vector<std::string> outs;
    for (const OutputRail& rail : spec.rails)
        outs.push_back(rail.output);
    std::sort(outs.begin(), outs.end());
    netlist.ports = ins;
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"})
        netlist.ports.push_back(supply);
    netlist.ports.insert(netlist.ports.end(), outs.begin(), outs.end());
    return netlist;
}

void write_netlist(const Netlist& netlist, const std::string& path)
{
    std::ofstream out(path);
    if (!out)
        throw Error("cannot write " + path);
    out << "* " << netlist.cell << ": written by the gate builder of template/src/gate.cpp, do not edit\n";
    out << ".SUBCKT " << netlist.cell;
    for (const std::string& port : netlist.ports)
        out << " " << port;
    out << "\n";
    for (const Transistor& device : netlist.devices)
        out << "X" << device.name << " " << device.drain << " " << device.gate << " " << device.source << " "
            << device.body << " " << device.model << " w=" << geom::format_um(device.width)
            << " l=" << geom::format_um(device.length) << "\n";
    out << ".ENDS " << netlist.cell << "\n";
    if (!out)
        throw Error("cannot write " + path);
}

// ----------------------------------------------------------------------------
// Floorplan entries
// ----------------------------------------------------------------------------

Strip& Strip::contact(int boundary, const std::string& net, Coord shift)
{
    items.push_back(Item{Item::contact, 2 * boundary, net, shift, false});
    return *this;
}

Strip& Strip::strap(int boundary, const std::string& net)
{
    items.push_back(Item{Item::contact, 2 * boundary, net, 0, true});
    return *this;
}

Strip& Strip::open(int boundary, const std::string& net)
{
    items.push_back(Item{Item::open, 2 * boundary, net, 0, false});
    return *this;
}

Strip& Strip::gate(int track, const std::string& signal)
{
    items.push_back(Item{Item::gate, 2 * track + 1, signal, 0, false});
    return *this;
}

Strip& Plan::strip(Row row)
{
    strips.push_back(Strip{row, {}});
    return strips.back();
}

Plan& Plan::middle(int track)
{
    pads.push_back(Pad{Pad::middle, 2 * track + 1, 2 * track + 1, 2 * track + 1});
    return *this;
}

Plan& Plan::top(int track)
{
    pads.push_back(Pad{Pad::top, 2 * track + 1, 2 * track + 1, 2 * track + 1});
    return *this;
}

Plan& Plan::long_gate(int track, int pad_at)
{
    pads.push_back(Pad{Pad::middle, pad_at, 2 * track + 1, 2 * track + 1});
    return *this;
}

Plan& Plan::bar(int from_track, int to_track)
{
    if (to_track != from_track + 1)
        throw Error("a bar pad joins two neighbouring tracks");
    pads.push_back(Pad{Pad::bar, 2 * to_track, 2 * from_track + 1, 2 * to_track + 1});
    return *this;
}

Plan& Plan::pin(const std::string& net, int at)
{
    pins[net] = {at, at};
    return *this;
}

Plan& Plan::pin(const std::string& net, int at, int to)
{
    pins[net] = {std::min(at, to), std::max(at, to)};
    return *this;
}

Plan& Plan::route(const std::string& net, const std::vector<int>& allowed)
{
    levels[net] = allowed;
    return *this;
}

Plan& Plan::stretch(const std::string& net, int at)
{
    reach[net] = at;
    return *this;
}

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

namespace {

struct Placed {
    Row row;
    int at;
    std::string signal;
    std::string left;
    std::string right;
    const Transistor* device = nullptr;
};

struct Terminal {
    std::string net;
    Rect rect;
    Coord x;
};

class Builder {
public:
    Builder(const GateSpec& spec, const Plan& plan, const Context& context)
        : spec_(spec), plan_(plan), context_(context), netlist_(gate_netlist(spec, context)),
          cell_(make_cell(spec.cell, plan.sites, "cells/" + spec.cell + "/" + spec.cell + ".cpp"))
    {
    }

    Cell build()
    {
        draw_frame(cell_, context_, Implants::logic, true);
        draw_npc_band(cell_, context_);
        place();
        draw_diffusion();
        draw_poly();
        draw_contacts();
        draw_rails();
        pin_terminals();
        route();
        label_pins();
        return cell_;
    }

private:
    const GateSpec& spec_;
    const Plan& plan_;
    const Context& context_;
    Netlist netlist_;
    Cell cell_;

    std::vector<Placed> placed_;
    std::map<int, std::vector<const Placed*>> columns_;
    std::map<int, const Pad*> pads_;
    std::set<int> top_pads_;
    Shapes shapes_;
    std::vector<Terminal> terminals_;

    Coord limit() const { return x_of(2 * plan_.sites); }
    Coord zone_bottom() const { return device_rows::zone_bottom(context_); }
    Coord zone_top() const { return device_rows::zone_top(context_); }

    std::string where() const { return spec_.cell + " floorplan: "; }

    // ------------------------------------------------------------------------
    // Devices of the floorplan against the netlist
    // ------------------------------------------------------------------------

    void place()
    {
        for (const Strip& strip : plan_.strips) {
            const auto& items = strip.items;
            if (items.size() < 3)
                throw Error(where() + "a strip needs a contact, a gate and a contact");
            for (std::size_t i = 0; i < items.size(); ++i) {
                const Item& item = items[i];
                if (i > 0 && item.at <= items[i - 1].at)
                    throw Error(where() + "strip items out of order at " + position_name(item.at));
                if ((item.kind == Item::gate) != (item.at % 2 == 1))
                    throw Error(where() + "gates go on tracks and contacts on boundaries, " + position_name(item.at));
                if (item.at <= 0 || x_of(item.at) >= limit())
                    throw Error(where() + position_name(item.at) + " lies outside the cell");
            }
            if (items.front().kind != Item::contact || items.back().kind != Item::contact)
                throw Error(where() + "a strip starts and ends with a contact");

            for (std::size_t i = 1; i + 1 < items.size(); ++i) {
                if (items[i].kind != Item::gate)
                    continue;
                if (items[i - 1].kind == Item::gate || items[i + 1].kind == Item::gate)
                    throw Error(where() + "gate at " + track_name(items[i].at) + " needs a diffusion node on each side");
                placed_.push_back(Placed{strip.row, items[i].at, items[i].net, items[i - 1].net, items[i + 1].net});
            }
        }

        // each placed gate is exactly one device of the netlist
        std::vector<bool> used(netlist_.devices.size(), false);
        for (Placed& gate : placed_) {
            for (std::size_t d = 0; d < netlist_.devices.size() && !gate.device; ++d) {
                const Transistor& device = netlist_.devices[d];
                bool row = device.pfet() == (gate.row == Row::p);
                bool ends = (device.drain == gate.left && device.source == gate.right) ||
                            (device.drain == gate.right && device.source == gate.left);
                if (!used[d] && row && device.gate == gate.signal && ends) {
                    used[d] = true;
                    gate.device = &device;
                }
            }
            if (!gate.device)
                throw Error(where() + (gate.row == Row::n ? "n" : "p") + " gate " + gate.signal + " at " +
                            track_name(gate.at) + " between " + gate.left + " and " + gate.right +
                            " is no device of the netlist");
        }
        for (std::size_t d = 0; d < netlist_.devices.size(); ++d)
            if (!used[d])
                throw Error(where() + "device " + netlist_.devices[d].name + " is not placed");

        for (const Placed& gate : placed_)
            columns_[gate.at].push_back(&gate);
        for (const auto& [at, gates] : columns_) {
            if (gates.size() == 2 && (gates[0]->signal != gates[1]->signal ||
                                      gates[0]->device->length != gates[1]->device->length))
                throw Error(where() + track_name(at) + " holds different n and p gates");
            if (gates.size() > 2)
                throw Error(where() + track_name(at) + " holds more than one gate per row");
        }

        for (const Pad& pad : plan_.pads) {
            for (int at = pad.from; at <= pad.to; at += 2) {
                if (!columns_.count(at))
                    throw Error(where() + "pad at " + track_name(at) + " has no gate");
                if (pads_.count(at))
                    throw Error(where() + track_name(at) + " has two pads");
                pads_[at] = &pad;
            }
            if (pad.kind == Pad::top)
                top_pads_.insert(pad.at);
        }
        for (const auto& [at, gates] : columns_)
            if (!pads_.count(at))
                throw Error(where() + track_name(at) + " has no pad");
    }

    Coord column_length(int at) const { return columns_.at(at).front()->device->length; }

    const Placed* gate_in(int at, Row row) const
    {
        auto found = columns_.find(at);
        if (found == columns_.end())
            return nullptr;
        for (const Placed* gate : found->second)
            if (gate->row == row)
                return gate;
        return nullptr;
    }

    Coord bottom(Row row) const { return row == Row::n ? ndiff_bottom : pdiff_bottom; }

    // ------------------------------------------------------------------------
    // Diffusion
    // ------------------------------------------------------------------------

    // A node takes the width of the widest gate beside it, and a node with
    // no gate beside it the narrower of the nearest gates on either side.
    Coord item_width(const Strip& strip, std::size_t i) const
    {
        const auto& items = strip.items;
        auto width_at = [&](std::size_t j) { return gate_in(items[j].at, strip.row)->device->width; };
        if (items[i].kind == Item::gate)
            return width_at(i);

        Coord beside = 0;
        if (i > 0 && items[i - 1].kind == Item::gate)
            beside = std::max(beside, width_at(i - 1));
        if (i + 1 < items.size() && items[i + 1].kind == Item::gate)
            beside = std::max(beside, width_at(i + 1));
        if (beside)
            return beside;

        Coord left = 0, right = 0;
        for (std::size_t j = i; j-- > 0 && !left;)
            if (items[j].kind == Item::gate)
                left = width_at(j);
        for (std::size_t j = i + 1; j < items.size() && !right; ++j)
            if (items[j].kind == Item::gate)
                right = width_at(j);
        if (!left && !right)
            throw Error(where() + "strip at " + position_name(items[i].at) + " has no gate");
        return left && right ? std::min(left, right) : std::max(left, right);
    }

    Coord item_x(const Item& item) const { return x_of(item.at) + item.shift; }

    void draw_diffusion()
    {
        const Coord end = context_.rules("licon.1") / 2 + context_.rules("licon.5a");
        const Coord wide_end = context_.rules("licon.1") / 2 + context_.rules("licon.5c");
        const Coord spacing = context_.rules("poly.4");
        for (const Strip& strip : plan_.strips) {
            const auto& items = strip.items;
            const Coord y0 = bottom(strip.row);
            for (std::size_t i = 0; i + 1 < items.size(); ++i) {
                Coord width = items[i].kind == Item::gate       ? item_width(strip, i)
                              : items[i + 1].kind == Item::gate ? item_width(strip, i + 1)
                                                                : std::min(item_width(strip, i), item_width(strip, i + 1));
                cell_.add("diff", Rect{item_x(items[i]), y0, item_x(items[i + 1]), y0 + width});
            }
            for (std::size_t i = 0; i < items.size(); ++i) {
                if (items[i].kind != Item::contact)
                    continue;
                Coord x = item_x(items[i]);
                Coord width = item_width(strip, i);

                // a narrow p contact has licon.5a only above its licon, so
                // its diffusion reaches licon.5c past the licon on both x sides
                Coord half = strip.row == Row::p && pdiff_bottom + width <= narrow_top ? wide_end : end;
                cell_.add("diff", Rect{x - half, y0, x + half, y0 + width});

                // a wide contact keeps poly.4 from a narrower gate beside it
                for (std::size_t j : {i - 1, i + 1}) {
                    if (j >= items.size() || items[j].kind != Item::gate)
                        continue;
                    const Placed* gate = gate_in(items[j].at, strip.row);
                    if (gate->device->width < width &&
                        std::abs(x_of(items[j].at) - x) - gate->device->length / 2 - half < spacing)
                        throw Error(where() + "diffusion step at " + position_name(items[i].at) +
                                    " lies too close to the gate at " + track_name(items[j].at));
                }
            }
        }
    }

    // ------------------------------------------------------------------------
    // Poly and pads
    // ------------------------------------------------------------------------

    void draw_poly()
    {
        const Coord endcap = context_.rules("poly.8");
        const Coord licon = context_.rules("licon.1");
        const Coord side = context_.rules("licon.8");
        const Coord end = context_.rules("licon.8a");
        const Coord npc = context_.rules("licon.15");
        const Coord li_end = context_.rules("li.5");
        const Coord middle_pad_bottom = gate_licon - end;
        const Coord middle_pad_top = gate_licon + licon + end;
        const Coord top_pad_bottom = top_licon - end;
        const Coord top_pad_top = top_licon + licon + end;

        for (const auto& [at, gates] : columns_) {
            const Pad& pad = *pads_.at(at);
            const Placed* n = gate_in(at, Row::n);
            const Placed* p = gate_in(at, Row::p);
            Coord half = column_length(at) / 2;
            Coord x = x_of(at);

            Coord y0 = n ? ndiff_bottom - endcap : (pad.kind == Pad::top ? pdiff_bottom - endcap : middle_pad_bottom);
            Coord y1 = p ? pdiff_bottom + p->device->width + endcap : middle_pad_top;
            if (pad.kind == Pad::top) {
                if (!p)
                    throw Error(where() + "top pad at " + track_name(at) + " has no p gate");
                if (p->device->width + pdiff_bottom > narrow_top)
                    throw Error(where() + "top pad at " + track_name(at) + " sits over wide diffusion");
                y1 = top_pad_top;
            }
            cell_.add("poly", Rect{x - half, y0, x + half, y1});
        }

        std::vector<Rect> npc_rects;
        for (const Pad& pad : plan_.pads) {
            Coord x = x_of(pad.at);
            const std::string& net = columns_.at(pad.from).front()->signal;
            if (pad.kind == Pad::top) {
                cell_.add("licon", Rect{x - licon / 2, top_licon, x + licon / 2, top_licon + licon});
                cell_.add("poly", Rect{x - licon / 2 - side, top_pad_bottom, x + licon / 2 + side, top_pad_top});
                npc_rects.push_back(Rect{x - licon / 2 - npc, top_licon - npc, x + licon / 2 + npc, top_licon + licon + npc});
                add_terminal(net, Rect{x - licon / 2, top_licon - li_end, x + licon / 2, top_licon + licon + li_end}, x);
                continue;
            }
            if (pad.kind == Pad::bar) {
                Coord half = column_length(pad.from) / 2;
                cell_.add("poly", Rect{x_of(pad.from) - half, middle_pad_bottom, x_of(pad.to) + half, middle_pad_top});
            } else {
                cell_.add("poly", Rect{x - licon / 2 - side, middle_pad_bottom, x + licon / 2 + side, middle_pad_top});
            }
            cell_.add("licon", Rect{x - licon / 2, gate_licon, x + licon / 2, gate_licon + licon});
            add_terminal(net, Rect{x - licon / 2, zone_bottom(), x + licon / 2, zone_top()}, x);
        }

        // npc of neighbouring top pads is one shape (npc.2)
        std::sort(npc_rects.begin(), npc_rects.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
        std::vector<Rect> merged;
        for (const Rect& rect : npc_rects) {
            if (!merged.empty() && rect.x0 - merged.back().x1 < context_.rules("npc.2"))
                merged.back().x1 = std::max(merged.back().x1, rect.x1);
            else
                merged.push_back(rect);
        }
        for (const Rect& rect : merged)
            cell_.add("npc", rect);
    }

    // ------------------------------------------------------------------------
    // Diffusion contacts and straps
    // ------------------------------------------------------------------------

    void draw_contacts()
    {
        const Coord licon = context_.rules("licon.1");
        const Coord li_end = context_.rules("li.5");
        for (const Strip& strip : plan_.strips) {
            for (std::size_t i = 0; i < strip.items.size(); ++i) {
                const Item& item = strip.items[i];
                if (item.kind != Item::contact)
                    continue;
                bool supply = item.net == "VGND" || item.net == "VPWR";
                if (supply != item.strap)
                    throw Error(where() + item.net + " contact at " + position_name(item.at) +
                                (supply ? " must be strapped to its rail" : " cannot be strapped"));
                if (item.strap && (item.net == "VGND") != (strip.row == Row::n))
                    throw Error(where() + item.net + " contact at " + position_name(item.at) + " is in the wrong row");

                Coord x = item_x(item);
                Coord width = item_width(strip, i);
                Rect li;
                bool end = i == 0 || i + 1 == strip.items.size();
                if (strip.row == Row::n && end) {
                    // where the diffusion ends at the contact, the licon keeps
                    // licon.5c on its y sides, and the li1 encloses it on its
                    // x sides so that it stays clear of the pads
                    Coord bottom = ndiff_bottom + context_.rules("licon.5c");
                    cell_.add("licon", Rect{x - licon / 2, bottom, x + licon / 2, bottom + licon});
                    li = Rect{x - licon / 2 - li_end, bottom, x + licon / 2 + li_end, bottom + licon};
                } else if (strip.row == Row::n) {
                    cell_.add("licon", Rect{x - licon / 2, nlicon_bottom, x + licon / 2, nlicon_bottom + licon});
                    li = Rect{x - licon / 2, nlicon_bottom - li_end, x + licon / 2, nlicon_bottom + licon + li_end};
                } else if (pdiff_bottom + width <= narrow_top) {
                    cell_.add("licon", Rect{x - licon / 2, plicon_bottom, x + licon / 2, plicon_bottom + licon});
                    bool beside_top = top_pads_.count(item.at - 1) || top_pads_.count(item.at + 1);
                    li = beside_top ? Rect{x - licon / 2 - li_end, plicon_bottom, x + licon / 2 + li_end,
                                           plicon_bottom + licon}
                                    : Rect{x - licon / 2, plicon_bottom - li_end, x + licon / 2,
                                           plicon_bottom + licon + li_end};
                } else {
                    // licons start high so that the li1 keeps clear of the pads
                    Coord low = std::max(pdiff_bottom, zone_top() + context_.rules("li.3") + li_end -
                                                           context_.rules("licon.5c"));
                    li = contact_column(cell_, context_, x, low, pdiff_bottom + width, context_.rules("licon.5c"),
                                        item.net);
                    shapes_.li.push_back({li, item.net});
                    if (!item.strap)
                        terminals_.push_back(Terminal{item.net, li, x});
                    if (item.strap)
                        add_li(item.net, Rect{x - licon / 2, li.y0, x + licon / 2, row::height + row::li_rail_width / 2});
                    continue;
                }
                if (item.strap) {
                    Rect strap = strip.row == Row::n ? Rect{x - licon / 2, -row::li_rail_width / 2, x + licon / 2, li.y1}
                                                     : Rect{x - licon / 2, li.y0, x + licon / 2,
                                                            row::height + row::li_rail_width / 2};
                    add_li(item.net, strap);
                    add_li(item.net, li);
                } else {
                    add_terminal(item.net, li, x);
                }
            }
        }
    }

    void draw_rails()
    {
        Coord width = limit();
        add_li("VGND", Rect{0, -row::li_rail_width / 2, width, row::li_rail_width / 2}, false);
        add_li("VPWR", Rect{0, row::height - row::li_rail_width / 2, width, row::height + row::li_rail_width / 2},
               false);
    }

    void add_li(const std::string& net, const Rect& rect, bool draw = true)
    {
        if (draw)
            cell_.add("li1", rect, net);
        shapes_.li.push_back({rect, net});
    }

    void add_terminal(const std::string& net, const Rect& rect, Coord x)
    {
        add_li(net, rect);
        terminals_.push_back(Terminal{net, rect, x});
    }

    // ------------------------------------------------------------------------
    // Routing on li1 (vertical) and met1 (horizontal tracks)
    // ------------------------------------------------------------------------

    // Nets are routed one at a time by a cheapest-path search, and then all
    // again with the cost of each contested place raised, until no two nets
    // clash (negotiated congestion). Drawn pads, contacts and straps never
    // move and can never be crossed.

    struct Node {
        int column;
        int level;
        int layer;  // 0 li1, 1 met1
        bool operator<(const Node& other) const
        {
            return std::tie(column, level, layer) < std::tie(other.column, other.level, other.layer);
        }
    };

    enum Layer { li = 0, metal = 1, cut = 2 };

    struct Wire {
        Layer layer;
        Rect rect;
        std::string net;
        std::vector<Node> places;
    };

    std::vector<Wire> wires_;
    std::vector<Wire> access_;
    std::map<Node, double> history_;
    double present_ = 1.0;

    Rect mcon_box(Coord x, int level) const
    {
        Coord half = context_.rules("ct.1") / 2;
        return Rect{x - half, level_y(level) - half, x + half, level_y(level) + half};
    }

    Rect met1_box(Coord x, int level) const
    {
        Coord half = context_.rules("ct.1") / 2;
        Coord along = half + context_.rules("met1.5");
        Coord across = half + context_.rules("met1.4");
        return Rect{x - along, level_y(level) - across, x + along, level_y(level) + across};
    }

    // an area rule in nm2
    Coord area_of(const std::string& rule) const
    {
        return static_cast<Coord>(context_.rules.value(rule) * 1e6 + 0.5);
    }

    Coord spacing(Layer layer) const
    {
        return context_.rules(layer == li ? "li.3" : layer == metal ? "met1.2" : "ct.2");
    }

    // -1 where a drawn shape is in the way, else the number of routed shapes
    // of other nets that the new one would clash with
    int clashes(Layer layer, const Rect& rect, const std::string& net) const
    {
        if (layer == li)
            for (const auto& entry : shapes_.li)
                if (!stacked(entry.rect, rect, entry.net == net) && clash(entry.rect, rect, spacing(li), entry.net == net))
                    return -1;
        for (const Wire& wire : access_)
            if (wire.layer == layer && wire.net != net && clash(wire.rect, rect, spacing(layer), false))
                return -1;
        int count = 0;
        for (const Wire& wire : wires_) {
            if (wire.layer != layer)
                continue;
            bool same = wire.net == net;
            if (same && layer == metal)
                continue;
            if (layer == li && stacked(wire.rect, rect, same))
                continue;
            if (clash(wire.rect, rect, spacing(layer), same && layer == li)) {
                if (same)
                    return -1;
                ++count;
            }
        }
        return count;
    }

    // li1 of one net in one column merges once the path joins it
    static bool stacked(const Rect& a, const Rect& b, bool same_net)
    {
        return same_net && a.x0 <= b.x0 && a.x1 >= b.x1;
    }

    double price(Layer layer, const Rect& rect, const std::string& net, const std::vector<Node>& places) const
    {
        int count = clashes(layer, rect, net);
        if (count < 0)
            return -1;
        double cost = present_ * count;
        for (const Node& place : places) {
            auto found = history_.find(Node{place.column, place.level, layer});
            if (found != history_.end())
                cost += found->second;
        }
        return cost;
    }

    // column x of a net, moved with a shifted terminal of that net
    Coord column_x(int column, const std::string& net) const
    {
        for (const Terminal& terminal : terminals_)
            if (terminal.net == net && std::abs(terminal.x - x_of(column)) < half_step / 2)
                return terminal.x;
        return x_of(column);
    }

    Rect channel(Coord from, Coord to) const
    {
        Coord half = context_.rules("ct.1") / 2;
        return Rect{std::min(from, to) - half, channel_y - half, std::max(from, to) + half, channel_y + half};
    }

    Rect li_edge(Coord x, int low, int high) const
    {
        Coord half = context_.rules("ct.1") / 2;
        return Rect{x - half, level_y(low) - half, x + half, level_y(high) + half};
    }

    // li1 that joins a terminal to the mcon at (column, level)
    std::vector<std::pair<Node, Rect>> entries(const Terminal& terminal) const
    {
        Coord half = context_.rules("ct.1") / 2;
        std::vector<std::pair<Node, Rect>> found;
        for (int column = 1; column < 2 * plan_.sites; ++column) {
            Coord x = x_of(column);
            bool inside = x - half >= terminal.rect.x0 && x + half <= terminal.rect.x1;
            bool shifted = std::abs(terminal.x - x) < half_step / 2;
            if (!inside && !shifted)
                continue;
            Coord mx = column_x(column, terminal.net);
            for (int level = 0; level <= levels; ++level) {
                Rect box = mcon_box(mx, level);
                Rect joint{mx - half, std::min(terminal.rect.y0, box.y0), mx + half, std::max(terminal.rect.y1, box.y1)};
                found.push_back({Node{column, level, 0}, joint});
            }
        }
        return found;
    }

    bool covers(const Rect& outer, const Rect& inner) const
    {
        return inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1;
    }

    std::vector<Node> levels_under(const Rect& rect, int column) const
    {
        std::vector<Node> places;
        for (int level = 0; level <= levels; ++level)
            if (level_y(level) >= rect.y0 && level_y(level) <= rect.y1)
                places.push_back(Node{column, level, 0});
        return places;
    }

    bool may_run(const std::string& net, int level) const
    {
        auto found = plan_.levels.find(net);
        return found == plan_.levels.end() ||
               std::find(found->second.begin(), found->second.end(), level) != found->second.end();
    }

    // levels that a joint reaches beyond its terminal
    std::vector<Node> extension(const Rect& joint, const Rect& terminal, int column) const
    {
        std::vector<Node> places;
        for (const Node& place : levels_under(joint, column))
            if (level_y(place.level) < terminal.y0 || level_y(place.level) > terminal.y1)
                places.push_back(place);
        return places;
    }

    // cheapest path from the net's tree to one terminal, drawn at once
    bool connect(const std::string& net, std::set<Node>& tree, const Terminal& target)
    {
        const double li_step = 2, metal_step = 1, cut_step = 3;
        std::map<Node, std::pair<double, Rect>> goals;
        for (const auto& [node, joint] : entries(target)) {
            double cost = price(li, joint, net, extension(joint, target.rect, node.column));
            if (cost >= 0) {
                double rise = static_cast<double>(joint.height() - target.rect.height()) / row::track_y_pitch;
                goals[node] = {cost + rise * li_step, joint};
            }
        }
        if (goals.empty())
            return false;

        using Queued = std::pair<double, Node>;
        std::priority_queue<Queued, std::vector<Queued>, std::greater<Queued>> queue;
        std::map<Node, double> cost;
        std::map<Node, Node> previous;
        std::set<Node> done;
        for (const Node& node : tree) {
            cost[node] = 0;
            queue.push({0, node});
        }
        auto relax = [&](const Node& from, const Node& to, double step) {
            double next = cost[from] + step;
            auto found = cost.find(to);
            if (found == cost.end() || next < found->second - 1e-9) {
                cost[to] = next;
                previous[to] = from;
                queue.push({next, to});
            }
        };

        Node reached{-1, -1, -1};
        double best = std::numeric_limits<double>::max();
        while (!queue.empty()) {
            auto [distance, node] = queue.top();
            queue.pop();
            if (done.count(node) || distance >= best)
                continue;
            done.insert(node);
            if (node.layer == 0 && goals.count(node) && distance + goals[node].first < best) {
                best = distance + goals[node].first;
                reached = node;
            }
            Coord x = column_x(node.column, net);
            if (node.layer == 0) {
                for (int level : {node.level - 1, node.level + 1}) {
                    if (level < 0 || level > levels)
                        continue;
                    Rect edge = li_edge(x, std::min(level, node.level), std::max(level, node.level));
                    double extra = price(li, edge, net, {Node{node.column, level, 0}});
                    if (extra >= 0)
                        relax(node, Node{node.column, level, 0}, li_step + extra);
                }
                if (node.level == 0) {
                    if (!may_run(net, 0))
                        continue;
                    for (int column : {node.column - 1, node.column + 1}) {
                        if (column < 1 || column >= 2 * plan_.sites)
                            continue;
                        Rect along = channel(x, column_x(column, net));
                        double extra = price(li, along, net, {Node{column, 0, 0}});
                        if (extra >= 0)
                            relax(node, Node{column, 0, 0}, li_step + extra);
                    }
                    continue;
                }
                double via = price(cut, mcon_box(x, node.level), net, {});
                double land = price(metal, met1_box(x, node.level), net, {Node{node.column, node.level, 1}});
                if (via >= 0 && land >= 0)
                    relax(node, Node{node.column, node.level, 1}, cut_step + via + land);
            } else {
                for (int column : {node.column - 1, node.column + 1}) {
                    if (column < 1 || column >= 2 * plan_.sites || !may_run(net, node.level))
                        continue;
                    double extra = price(metal, met1_box(column_x(column, net), node.level), net,
                                         {Node{column, node.level, 1}});
                    if (extra >= 0)
                        relax(node, Node{column, node.level, 1}, metal_step + extra);
                }
                double via = price(cut, mcon_box(x, node.level), net, {});
                if (via >= 0)
                    relax(node, Node{node.column, node.level, 0}, cut_step + via);
            }
        }
        if (reached.column < 0)
            return false;

        std::vector<Node> nodes{reached};
        while (!tree.count(nodes.back()))
            nodes.push_back(previous.at(nodes.back()));
        std::reverse(nodes.begin(), nodes.end());

        // draw: li edges, mcons with their met1 landings, met1 runs
        const Rect& joint = goals.at(reached).second;
        wires_.push_back(Wire{li, joint, net, extension(joint, target.rect, reached.column)});
        for (const Node& node : levels_under(joint, reached.column))
            tree.insert(node);
        std::vector<int> run;
        int run_level = 0;
        auto close_run = [&]() {
            if (run.size() > 1) {
                auto [low, high] = std::minmax_element(run.begin(), run.end());
                Rect rect = met1_box(column_x(*low, net), run_level);
                rect.x1 = met1_box(column_x(*high, net), run_level).x1;
                std::vector<Node> places;
                for (int column = *low; column <= *high; ++column)
                    places.push_back(Node{column, run_level, 1});
                wires_.push_back(Wire{metal, rect, net, places});
            }
            run.clear();
        };
        for (std::size_t i = 0; i < nodes.size(); ++i) {
            const Node& b = nodes[i];
            tree.insert(b);
            if (i == 0)
                continue;
            const Node& a = nodes[i - 1];
            Coord x = column_x(b.column, net);
            if (a.layer != b.layer) {
                wires_.push_back(Wire{cut, mcon_box(x, b.level), net, {Node{b.column, b.level, 2}}});
                wires_.push_back(Wire{metal, met1_box(x, b.level), net, {Node{b.column, b.level, 1}}});
            } else if (b.layer == 0 && a.level == b.level) {
                wires_.push_back(Wire{li, channel(column_x(a.column, net), x), net, {Node{b.column, 0, 0}}});
            } else if (b.layer == 0) {
                wires_.push_back(Wire{li, li_edge(x, std::min(a.level, b.level), std::max(a.level, b.level)), net,
                                      {Node{b.column, b.level, 0}}});
            }
            if (b.layer == 1) {
                if (run.empty() || run_level != b.level) {
                    close_run();
                    run_level = b.level;
                }
                if (run.empty() && a.layer == 1)
                    run.push_back(a.column);
                run.push_back(b.column);
            } else {
                close_run();
            }
        }
        close_run();
        return true;
    }

    // li1 nodes that a rect of the net covers join the tree
    void grow(std::set<Node>& tree, const Rect& rect, const std::string& net) const
    {
        Coord half = context_.rules("ct.1") / 2;
        for (int column = 1; column < 2 * plan_.sites; ++column) {
            Coord x = column_x(column, net);
            if (x - half < rect.x0 || x + half > rect.x1)
                continue;
            for (int level = 0; level <= levels; ++level)
                if (covers(rect, mcon_box(x, level)))
                    tree.insert(Node{column, level, 0});
        }
    }

    bool route_net(const std::string& net, std::string& failure)
    {
        std::vector<const Terminal*> members;
        for (const Terminal& terminal : terminals_)
            if (terminal.net == net)
                members.push_back(&terminal);
        if (members.size() < 2)
            return true;

        std::vector<Rect> joined{members.front()->rect};
        std::set<Node> tree;
        grow(tree, members.front()->rect, net);
        if (tree.empty())
            for (const auto& [node, joint] : entries(*members.front()))
                if (price(li, joint, net, {}) >= 0) {
                    wires_.push_back(Wire{li, joint, net, {node}});
                    joined.push_back(joint);
                    grow(tree, joint, net);
                    break;
                }

        std::vector<bool> done(members.size(), false);
        done[0] = true;
        for (;;) {
            // terminals that touch the net so far need no wire
            bool changed = true;
            while (changed) {
                changed = false;
                for (std::size_t i = 0; i < members.size(); ++i) {
                    if (done[i])
                        continue;
                    bool touching = false;
                    for (const Rect& rect : joined)
                        touching = touching || touch(rect, members[i]->rect);
                    for (const Wire& wire : wires_)
                        if (wire.net == net && wire.layer == li)
                            touching = touching || touch(wire.rect, members[i]->rect);
                    if (touching) {
                        done[i] = changed = true;
                        joined.push_back(members[i]->rect);
                        grow(tree, members[i]->rect, net);
                    }
                }
            }
            std::size_t next = members.size();
            for (std::size_t i = 0; i < members.size() && next == members.size(); ++i)
                if (!done[i])
                    next = i;
            if (next == members.size())
                return true;
            std::size_t before = wires_.size();
            if (!connect(net, tree, *members[next])) {
                failure = net + " terminal at x = " + geom::format_um(members[next]->x) + " um";
                return false;
            }
            done[next] = true;
            joined.push_back(members[next]->rect);
            grow(tree, members[next]->rect, net);
            for (std::size_t w = before; w < wires_.size(); ++w)
                if (wires_[w].layer == li) {
                    joined.push_back(wires_[w].rect);
                    grow(tree, wires_[w].rect, net);
                }
        }
    }

    // places where routed shapes of two nets clash
    std::vector<Node> overflow() const
    {
        std::vector<Node> contested;
        for (std::size_t i = 0; i < wires_.size(); ++i)
            for (std::size_t j = i + 1; j < wires_.size(); ++j) {
                const Wire& a = wires_[i];
                const Wire& b = wires_[j];
                if (a.layer != b.layer || a.net == b.net)
                    continue;
                if (clash(a.rect, b.rect, spacing(a.layer), false)) {
                    for (const Wire* wire : {&a, &b})
                        for (const Node& place : wire->places)
                            contested.push_back(Node{place.column, place.level, a.layer == cut ? 1 : a.layer});
                }
            }
        return contested;
    }

    void route()
    {
        std::vector<std::string> nets;
        for (const Terminal& terminal : terminals_)
            if (std::find(nets.begin(), nets.end(), terminal.net) == nets.end())
                nets.push_back(terminal.net);

        std::string failure;
        for (int round = 0; round < rounds; ++round) {
            wires_.clear();
            for (const std::string& net : nets)
                if (!route_net(net, failure))
                    throw Error(where() + "cannot route " + failure);
            std::vector<Node> contested = overflow();
            if (contested.empty()) {
                draw_wires();
                return;
            }
            for (const Node& place : contested)
                history_[place] += 1.0;
            present_ *= 1.3;
        }
        throw Error(where() + "wires still clash after " + std::to_string(rounds) + " rounds of routing");
    }

    void draw_wires()
    {
        wires_.insert(wires_.end(), access_.begin(), access_.end());
        for (const Wire& wire : wires_) {
            const char* layer = wire.layer == li ? "li1" : wire.layer == metal ? "met1" : "mcon";
            cell_.add(layer, wire.rect, wire.layer == cut ? "" : wire.net);
            if (wire.layer == li)
                shapes_.li.push_back({wire.rect, wire.net});
        }
    }

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    bool is_output(const std::string& net) const
    {
        for (const OutputRail& rail : spec_.rails)
            if (rail.output == net)
                return true;
        return false;
    }

    // An output pin is li1 of its own in the band of the gate contacts. An
    // input pin is the li1 of a middle pad of its net, or of a top pad
    // stretched over tracks 6 and 7.
    Rect pin_box(const std::string& port) const
    {
        auto found = plan_.pins.find(port);
        if (found == plan_.pins.end())
            throw Error(where() + "port " + port + " has no pin");
        auto [at, to] = found->second;
        Coord half = context_.rules("li.1") / 2;
        Coord mcon = context_.rules("ct.1") / 2;
        if (top_pads_.count(at) && at == to)
            return Rect{x_of(at) - half, level_y(6) - mcon, x_of(at) + half, level_y(7) + mcon};
        return Rect{x_of(at) - half, zone_bottom(), x_of(to) + half, zone_top()};
    }

    void pin_terminals()
    {
        for (const std::string& port : netlist_.ports) {
            if (port == "VGND" || port == "VNB" || port == "VPB" || port == "VPWR")
                continue;
            Rect box = pin_box(port);
            if (is_output(port)) {
                add_terminal(port, box, (box.x0 + box.x1) / 2 / geom::grid_nm * geom::grid_nm);
                continue;
            }
            const Terminal* pad = nullptr;
            for (const Terminal& terminal : terminals_)
                if (terminal.net == port && terminal.rect.x0 <= box.x0 && terminal.rect.x1 >= box.x1 &&
                    terminal.rect.y0 <= box.y1 && terminal.rect.y1 >= box.y0)
                    pad = &terminal;
            if (!pad)
                throw Error(where() + "pin " + port + " lies on no pad of its net");
            if (box.y0 < pad->rect.y0 || box.y1 > pad->rect.y1)
                add_li(port, box);

            // A pin with no wire of its own gets a met1 landing that the
            // other nets keep clear of, so that the block router can reach it.
            int count = 0;
            for (const Terminal& terminal : terminals_)
                count += terminal.net == port;
            if (count == 1) {
                auto listed = plan_.levels.find(port);
                int level = listed != plan_.levels.end() && !listed->second.empty() ? listed->second.front() : 3;
                Coord x = pad->x;
                Coord half = context_.rules("ct.1") / 2;
                if (level_y(level) - half < box.y0 || level_y(level) + half > box.y1)
                    throw Error(where() + "pin " + port + " does not reach track " + std::to_string(level));
                Rect landing = met1_box(x, level);
                Coord grow = (area_of("met1.6") / landing.height() - landing.width()) / 2 / geom::grid_nm * geom::grid_nm +
                             geom::grid_nm;
                landing.x0 -= grow;
                landing.x1 += grow;
                auto stretched = plan_.reach.find(port);
                if (stretched != plan_.reach.end()) {
                    Rect far = met1_box(x_of(stretched->second), level);
                    landing.x0 = std::min(landing.x0, far.x0);
                    landing.x1 = std::max(landing.x1, far.x1);
                }
                access_.push_back(Wire{cut, mcon_box(x, level), port, {}});
                access_.push_back(Wire{metal, landing, port, {}});
            }
        }
    }

    void label_pins()
    {
        for (const std::string& port : netlist_.ports) {
            if (port == "VGND" || port == "VNB" || port == "VPB" || port == "VPWR")
                continue;
            cell_.label(port, "li1", pin_box(port));
            cell_.pin(geom::Pin{port, is_output(port) ? "OUTPUT" : "INPUT", "SIGNAL", false});
        }
    }
};

}  // namespace

Cell draw_gate(const GateSpec& spec, const Plan& plan, const Context& context)
{
    return Builder(spec, plan, context).build();
}

int generate_gate(int argc, char** argv, const GateSpec& spec, const Plan& plan)
{
    std::string out = "build";
    for (int i = 1; i + 1 < argc; ++i)
        if (std::string(argv[i]) == "--out")
            out = argv[i + 1];

    return generate(argc, argv, [&](const Context& context) {
        Netlist netlist = gate_netlist(spec, context);
        std::filesystem::create_directories(out + "/netlist");
        write_netlist(netlist, out + "/netlist/" + spec.cell + ".spice");
        return draw_gate(spec, plan, context);
    });
}

}  // namespace vudra
